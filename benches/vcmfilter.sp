* corner of the vcm reference filter, from trip to vcm

* the supply moves trip, and through the filter vcm
vsupply vdd 0 dc {vdd} ac 1

xbias vdd 0 vdd nbias bias_gen
xinv vdd 0 vdd nbias vinv vcm inv_bias

* nbias loads: twelve unit sinks of the conveyor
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

* vinv load: six unit inverters at their trip point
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
* The default gmin of 1e-12 S across every junction would mask the filter's gigaohms.
option gmin=1e-15
op
ac dec 20 10m 10k
let vcm_op = op1.v(vcm)
let trip_op = op1.v(xinv.trip)

* gain from trip to vcm against its value at 10 mHz
let response = abs(v(vcm)/v(xinv.trip))
let dc_gain = response[0]
let half_power = dc_gain/sqrt(2)
let corner = -1
meas ac corner when response=half_power fall=1
let decade_gain = -1
if corner > 0
  let decade_up = 10*corner
  meas ac decade_gain find response at=$&decade_up
end
echo "dc_gain = $&dc_gain"
echo "decade_gain = $&decade_gain"
echo "vcm_op = $&vcm_op"

* Above a few hundred hertz vcm follows vdd through the buffer, not trip, so the
* roll-off is judged one decade above the corner.
let sane = 1
if abs(vcm_op - trip_op) > 0.02 | vcm_op < 0.4 | vcm_op > 0.65
  let sane = 0
  echo "vcm is not on trip at the operating point: no corner_hz"
end
if dc_gain < 0.9 | dc_gain > 1.1
  let sane = 0
  echo "vcm does not follow trip at 10 mHz: no corner_hz"
end
if decade_gain < 0 | decade_gain > 0.2*dc_gain
  let sane = 0
  echo "the gain has not fallen 14 dB a decade above the corner: no corner_hz"
end
if sane = 1 & corner > 0
  let corner_hz = corner
  echo "corner_hz = $&corner_hz"
end
.endc

.end
