* startup of bias_gen and inv_bias from a vdd ramp

.param tramp = 1u
.csparam tramp = {tramp}
.csparam vdd_final = {vdd}

* supply ramp through a source resistance
vsupply vdd_source 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
rsupply vdd_source vdd 10

xbias vdd 0 vdd nbias bias_gen
xinv vdd 0 vdd nbias vinv vcm inv_bias

* nbias loads: twelve unit sinks of the conveyor, one of them measured
xunit_sense sense_drain nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense vdd sense_drain 0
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

* vinv load: six unit inverters at their trip point, about 12 uA at tt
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

* vcm load: Rz, the banks' off plates and the pin
rz vcm 0 1.4meg
cvcm vcm 0 5p

.control
set num_threads=1
save v(vdd) v(vcm) i(vsense) v(xbias.kick)
let tstop = 1u + tramp + 400u
let tmax = tstop/4000
tran $&tmax $&tstop 0 $&tmax

let ibias = i(vsense)
let last = length(time) - 1
let ibias_end = ibias[last]
let vcm_end = v(vcm)[last]
let ibias_error = abs(ibias - ibias_end)/abs(ibias_end)
let vcm_error = abs(v(vcm) - vcm_end)/abs(vcm_end)
let level95 = 0.95*vdd_final

* A failed meas keeps the old value, so each starts at -1 and is checked.
let t95 = -1
let ibias_settled = -1
let vcm_settled = -1
meas tran t95 when v(vdd)=$&level95 rise=1
meas tran ibias_settled when ibias_error=0.02 cross=last
meas tran vcm_settled when vcm_error=0.02 cross=last

let ibias_ua = ibias_end*1e6
let vcm_v = vcm_end
let kick_vsg_mv = (v(vdd)[last] - v(xbias.kick)[last])*1e3
echo "ibias_ua = $&ibias_ua"
echo "vcm_v = $&vcm_v"
echo "kick_vsg_mv = $&kick_vsg_mv"

* A dead bias also settles fast, so print no settle time below 0.1 uA.
if t95 > 0 & ibias_settled > 0 & vcm_settled > 0 & ibias_ua > 0.1
  let settled = ibias_settled
  if vcm_settled > settled
    let settled = vcm_settled
  end
  let settle_us = (settled - t95)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
.endc

.end
