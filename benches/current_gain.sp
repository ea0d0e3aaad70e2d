Conveyor current gain -Iz/Ix at 1 kHz with X loaded by the filter and Z into a short

.include ../spice/ccii_core.spice

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd nbias bias_gen
Xinvbias vdd 0 vdd nbias vinv vcm inv_bias

* Y driven from vcm through the source resistance, Z held at vcm through a sense source
Ey y0 0 vcm 0 1
Vy y1 y0 dc 0 ac 1
Ry y1 y 10k
Xcore vdd 0 vinv x x y z nbias ccii_core
Vix x xr 0
XRx1 xr lp 0 sky130_fd_pr__res_high_po W=1.41 L=3047 mult=1 m=1
XC1 lp 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XC1z lp vcm sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
Cload lp 0 1p
Viz z vcm 0

.control
set num_threads=1
save vix#branch viz#branch
ac lin 1 1k 1k
let gain = real(-i(viz)/i(vix))
let current_gain = gain
if current_gain > 0.5 & current_gain < 1.5
  echo "current_gain = $&current_gain"
end
.endc
.end
