* vinv rail loop margin

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 10

xbias vdd 0 vdd nbias bias_gen
xinv vdd 0 vdd nbias vinv vcm inv_bias

* nbias loads, the conveyor's twelve unit sinks
xunit1 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit5 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit6 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit7 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit8 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit9 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit10 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit11 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit12 vdd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vinv load, six unit inverters at their trip point
.subckt unit_inverter rail vss
xn trip trip vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp trip trip rail rail sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
xea1 vinv 0 unit_inverter
xea2 vinv 0 unit_inverter
xea3 vinv 0 unit_inverter
xea4 vinv 0 unit_inverter
xea5 vinv 0 unit_inverter
xea6 vinv 0 unit_inverter

* EA supply current range: an extra draw of -4 to +6 uA on top of the inverters
iextra vinv 0 dc 0

* vcm load
rz vcm 0 1.4meg
cvcm vcm 0 5p

* Probes. The loop is opened by holding vinv with a 1 F capacitor, which keeps
* the operating point. With a current injected at pass_gate, T = Zopen/Zclosed - 1.
igate 0 xinv.pass_gate dc 0 ac 1n
chold vinv 0 1f

.control
set num_threads=1
save v(xinv.pass_gate)
let pm_nominal = -1
let pm_light = -1
let pm_heavy = -1

* nominal EA current
ac dec 20 1 100meg
alter chold c=1
ac dec 20 1 100meg
let t = ac2.v(xinv.pass_gate)/ac1.v(xinv.pass_gate) - 1
let tmag = mag(t)
let tphase = 180 + 180/pi*cph(t)
let treal = real(t)
let gain_nominal = vecmax(tmag)
let gain_nominal_db = db(gain_nominal)
echo "gain_nominal_db = $&gain_nominal_db"
* With the pass device in dropout the loop gain never reaches 1, so there is
* no crossover and the loop cannot ring: the margin is taken as 180 degrees.
* The peak gain is printed beside it, since a flat 180 shows no mismatch.
if treal[0] > 0 & gain_nominal < 1
  let pm_nominal = 180
end
if treal[0] > 1
  meas ac pm_nominal find tphase when tmag=1
end

* light load, 8 uA at tt
alter chold c=1f
alter iextra dc=-4u
ac dec 20 1 100meg
alter chold c=1
ac dec 20 1 100meg
let t = ac4.v(xinv.pass_gate)/ac3.v(xinv.pass_gate) - 1
let tmag = mag(t)
let tphase = 180 + 180/pi*cph(t)
let treal = real(t)
let gain_light = vecmax(tmag)
let gain_light_db = db(gain_light)
echo "gain_light_db = $&gain_light_db"
if treal[0] > 0 & gain_light < 1
  let pm_light = 180
end
if treal[0] > 1
  meas ac pm_light find tphase when tmag=1
end

* heavy load, 18 uA at tt
alter chold c=1f
alter iextra dc=6u
ac dec 20 1 100meg
alter chold c=1
ac dec 20 1 100meg
let t = ac6.v(xinv.pass_gate)/ac5.v(xinv.pass_gate) - 1
let tmag = mag(t)
let tphase = 180 + 180/pi*cph(t)
let treal = real(t)
let gain_heavy = vecmax(tmag)
let gain_heavy_db = db(gain_heavy)
echo "gain_heavy_db = $&gain_heavy_db"
if treal[0] > 0 & gain_heavy < 1
  let pm_heavy = 180
end
if treal[0] > 1
  meas ac pm_heavy find tphase when tmag=1
end

if pm_nominal > 0 & pm_light > 0 & pm_heavy > 0
  let pm_deg = pm_nominal
  if pm_light < pm_deg
    let pm_deg = pm_light
  end
  if pm_heavy < pm_deg
    let pm_deg = pm_heavy
  end
  echo "pm_deg = $&pm_deg"
end

.endc

.end
