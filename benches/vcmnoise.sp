* vcm noise of the reference and its buffer

* the supply doubles as the input that .noise asks for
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
noise v(vcm) vsupply dec 20 100 8k 1
* each device's share, to split the reference from the buffer
print noise2.all
let vcm_uvrms = onoise_total*1e6
echo "vcm_uvrms = $&vcm_uvrms"
setplot noise1

* points 0 and 34 of the grid are 100 Hz and 5.01 kHz
let vcm_100hz_nv = onoise_spectrum[0]*1e9
let vcm_white_nv = onoise_spectrum[34]*1e9
echo "vcm_100hz_nv = $&vcm_100hz_nv"
echo "vcm_white_nv = $&vcm_white_nv"
.endc

.end
