* wake-up of bias_gen and inv_bias from ena, with vdd already up

.csparam vdd_final = {vdd}

* supply ramp through a source resistance
vsupply vdd_source 0 pwl(0 0 1u 0 2u {vdd})
rsupply vdd_source vdd 10

* ena from a CMOS driver: low through power-up, up at 50 us, down at 3.05 ms, up again at 3.1 ms.
* The second rise checks that the start-up branch and the filter's timer re-arm while ena is low.
* Each window lasts about 3 ms, so it also sees the filter released, which comes up to 2 ms
* after the rise when cold.
vena ena_source 0 pwl(0 0 50u 0 50.01u {vdd} 3.05m {vdd} 3.0501m 0 3.1m 0 3.1001m {vdd})
rena ena_source ena 1k

xbias vdd 0 ena nbias bias_gen
xinv vdd 0 ena nbias vinv vcm inv_bias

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
* Trapezoidal integration rings on i(vsense) by 5 % from step to step here, so use gear.
option method=gear
save v(ena) v(vcm) i(vsense) v(xinv.release)
tran 200n 6.1m 0 200n

let ibias = i(vsense)
let half = 0.5*vdd_final

* A failed meas keeps the old value, so each starts at -1 and is checked.
let t_first = -1
let t_again = -1
let ibias_off = -1
let vcm_off = -1
let ibias_off_again = -1
let vcm_off_again = -1
let ibias_first = -1
let vcm_first = -1
let ibias_again = -1
let vcm_again = -1
meas tran t_first when v(ena)=$&half rise=1
meas tran t_again when v(ena)=$&half rise=2
meas tran ibias_off find i(vsense) at=45u
meas tran vcm_off find v(vcm) at=45u
meas tran ibias_off_again find i(vsense) at=3.095m
meas tran vcm_off_again find v(vcm) at=3.095m
meas tran ibias_first find i(vsense) at=3.04m
meas tran vcm_first find v(vcm) at=3.04m
meas tran ibias_again find i(vsense) at=6.09m
meas tran vcm_again find v(vcm) at=6.09m

let ibias_off_na = ibias_off*1e9
let ibias_off_again_na = ibias_off_again*1e9
let vcm_off_mv = vcm_off*1e3
let vcm_off_again_mv = vcm_off_again*1e3
let ibias_ua = ibias_again*1e6
let vcm_v = vcm_again
echo "ibias_off_na = $&ibias_off_na"
echo "ibias_off_again_na = $&ibias_off_again_na"
echo "vcm_off_mv = $&vcm_off_mv"
echo "vcm_off_again_mv = $&vcm_off_again_mv"
echo "ibias_ua = $&ibias_ua"
echo "vcm_v = $&vcm_v"

* settling after each rise, against the level just before ena falls and at the end
let ibias_error = abs(ibias - ibias_first)/abs(ibias_first)
let vcm_error = abs(v(vcm) - vcm_first)/abs(vcm_first)
let ibias_settled = -1
let vcm_settled = -1
meas tran ibias_settled when ibias_error=0.02 cross=last from=1u to=3.04m
meas tran vcm_settled when vcm_error=0.02 cross=last from=1u to=3.04m
let first_us = -1
if t_first > 0 & ibias_settled > t_first & vcm_settled > t_first & ibias_first > 0.1e-6
  let first_us = (ibias_settled - t_first)*1e6
  if vcm_settled > ibias_settled
    let first_us = (vcm_settled - t_first)*1e6
  end
  echo "wake_first_us = $&first_us"
end

let ibias_error = abs(ibias - ibias_again)/abs(ibias_again)
let vcm_error = abs(v(vcm) - vcm_again)/abs(vcm_again)
let ibias_settled = -1
let vcm_settled = -1
meas tran ibias_settled when ibias_error=0.02 cross=last from=3.06m to=6.09m
meas tran vcm_settled when vcm_error=0.02 cross=last from=3.06m to=6.09m
let again_us = -1
if t_again > 0 & ibias_settled > t_again & vcm_settled > t_again & ibias_again > 0.1e-6
  let again_us = (ibias_settled - t_again)*1e6
  if vcm_settled > ibias_settled
    let again_us = (vcm_settled - t_again)*1e6
  end
  echo "wake_again_us = $&again_us"
end

* The filter's bypass must have opened inside each window, or the windows missed it.
let t_release_first = -1
let t_release_again = -1
meas tran t_release_first when v(xinv.release)=$&half rise=1
meas tran t_release_again when v(xinv.release)=$&half rise=2
let released = 0
if t_release_first > t_first & t_release_first < 3.04e-3 & t_release_again > t_again & t_release_again < 6.09e-3
  let released = 1
  let release_us = (t_release_first - t_first)*1e6
  echo "release_us = $&release_us"
else
  echo "the filter was not released inside both windows: no wake_us"
end

* A wake time means nothing unless the macro was off before ena rose: the bias
* current and vcm must have been under 1 % of their running values.
let was_off = 1
if abs(ibias_off) > 0.01*abs(ibias_first) | abs(ibias_off_again) > 0.01*abs(ibias_again)
  let was_off = 0
  echo "bias current flows with ena low: no wake_us"
end
if abs(vcm_off) > 0.01*abs(vcm_first) | abs(vcm_off_again) > 0.01*abs(vcm_again)
  let was_off = 0
  echo "vcm is not held at vss with ena low: no wake_us"
end

* A dead bias settles before ena rises, so both rises must give a time.
if was_off = 1 & released = 1 & first_us > 0 & again_us > 0
  let wake_us = first_us
  if again_us > wake_us
    let wake_us = again_us
  end
  echo "wake_us = $&wake_us"
end
.endc

.end
