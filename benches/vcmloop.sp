* vcm buffer loop margin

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

* vcm load: Rz, the banks' off plates, the pin's capacitance and DC current
rz vcm 0 1.4meg
cbanks vcm 0 2p
cpin vcm 0 1f
ipin vcm 0 dc 0 ac 0

* Probe. The buffer feeds vcm straight back to its input pair, so with a current
* injected at its filtered reference input the loop gain is T = H/(1 - H), H = v(vcm)/v(reference).
* Well below crossover H is within 1e-4 of 1, and the pair's common-mode gain under
* mismatch can tip it over 1, which flips the sign of T there. So only the magnitude
* at 1 Hz is tested, and the margin is read from the principal phase at crossover.
itrip 0 xinv.reference dc 0 ac 1n

.control
set num_threads=1
save v(vcm) v(xinv.reference)
let pm_0pf = -1
let pm_100pf = -1
let pm_source = -1
let pm_sink = -1
let zout_8k = -1
let loop_ok = 1

* 0 pF on the pin
ac dec 20 1 100meg
let t = (v(vcm)/v(xinv.reference))/(1 - v(vcm)/v(xinv.reference))
let tmag = mag(t)
let tphase = 180 + 180/pi*ph(t)
let gain_0pf_db = db(tmag[0])
echo "gain_0pf_db = $&gain_0pf_db"
if tmag[0] > 1
  meas ac pm_0pf find tphase when tmag=1
else
  let loop_ok = 0
end

* 100 pF on the pin
alter cpin c=100p
ac dec 20 1 100meg
let t = (v(vcm)/v(xinv.reference))/(1 - v(vcm)/v(xinv.reference))
let tmag = mag(t)
let tphase = 180 + 180/pi*ph(t)
let gain_100pf_db = db(tmag[0])
echo "gain_100pf_db = $&gain_100pf_db"
if tmag[0] > 1
  meas ac pm_100pf find tphase when tmag=1
else
  let loop_ok = 0
end

* 100 pF with 1 uA drawn from the pin, then 1 uA pushed into it
alter ipin dc=1u
ac dec 20 1 100meg
let t = (v(vcm)/v(xinv.reference))/(1 - v(vcm)/v(xinv.reference))
let tmag = mag(t)
let tphase = 180 + 180/pi*ph(t)
let gain_source_db = db(tmag[0])
echo "gain_source_db = $&gain_source_db"
if tmag[0] > 1
  meas ac pm_source find tphase when tmag=1
else
  let loop_ok = 0
end
alter ipin dc=-1u
ac dec 20 1 100meg
let t = (v(vcm)/v(xinv.reference))/(1 - v(vcm)/v(xinv.reference))
let tmag = mag(t)
let tphase = 180 + 180/pi*ph(t)
let gain_sink_db = db(tmag[0])
echo "gain_sink_db = $&gain_sink_db"
if tmag[0] > 1
  meas ac pm_sink find tphase when tmag=1
else
  let loop_ok = 0
end

* output impedance at 1 and 8 kHz, 0 pF and no current on the pin
alter ipin dc=0
alter cpin c=1f
alter itrip acmag=0
alter ipin acmag=1
ac lin 8 1k 8k
let zout_1k = mag(v(vcm)[0])
let zout_8k = mag(v(vcm)[7])

* A failed meas keeps -1. A margin over 180 degrees means the phase at crossover
* wrapped past -180, an unstable loop. Either way pm_deg is left out, which fails
* the row, and the reason is echoed.
if loop_ok = 0
  echo "vcm loop gain at 1 Hz is under 0 dB in at least one case: no pm_deg"
end
let pm_found = 1
if pm_0pf <= 0 | pm_100pf <= 0 | pm_source <= 0 | pm_sink <= 0
  let pm_found = 0
  echo "vcm loop gain never crossed 0 dB in at least one case: no pm_deg"
end
if pm_0pf > 180 | pm_100pf > 180 | pm_source > 180 | pm_sink > 180
  let pm_found = 0
  echo "vcm loop phase at crossover beyond -180 degrees in at least one case: no pm_deg"
end
if pm_found = 1
  let pm_0pf_deg = pm_0pf
  let pm_100pf_deg = pm_100pf
  let pm_deg = pm_0pf
  if pm_100pf < pm_deg
    let pm_deg = pm_100pf
  end
  if pm_source < pm_deg
    let pm_deg = pm_source
  end
  if pm_sink < pm_deg
    let pm_deg = pm_sink
  end
  echo "pm_0pf_deg = $&pm_0pf_deg"
  echo "pm_100pf_deg = $&pm_100pf_deg"
  echo "pm_deg = $&pm_deg"
end
if zout_8k > 0
  let zout_kohm = zout_8k/1e3
  let zout_1k_kohm = zout_1k/1e3
  echo "zout_kohm = $&zout_kohm"
  echo "zout_1k_kohm = $&zout_1k_kohm"
end
.endc

.end
