X-loop phase margin of the conveyor core by double injection at the EA's x input

* bias fixture, the cells' xschem netlists; signoff drops them where a configuration lists the cells
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/inv_bias.spice

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd nbias bias_gen
Xinvbias vdd 0 vdd nbias vinv vcm inv_bias

* Y at vcm plus an offset, through 10 kohm
Eyin yref 0 vcm 0 1
Vyoffset yin yref dc 0
Ry yin y 10k

* conveyor, loop broken between the X output and the EA's x input
.include ../spice/ccii_core.spice
Xcore vdd 0 vinv x xin y z nbias ccii_core
Vinject xin x dc 0 ac 0
Iinject 0 xin dc 0 ac 0

* filter load
XRx1 x lp 0 sky130_fd_pr__res_high_po W=1.41 L=3047 mult=1 m=1
XC1 lp 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
XC1z lp z sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
Cload lp 0 1p
XRz z vcm 0 sky130_fd_pr__res_high_po W=1.41 L=6101 mult=1 m=1

.control
set num_threads=1
save x xin vinject#branch
let pm_worst = 1e9
let ugf_worst = 1e99
let lg1k_worst = 1e9
let lg4k_worst = 1e9
let points = 0

foreach offset 0 0.25 -0.25
  alter vyoffset dc = $offset

  * voltage injection
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 10 1g
  let tv = -v(x)/v(xin)
  set vplot = $curplot

  * current injection
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 10 1g
  let ip = -i(vinject)
  let ti = -ip/(1 + ip)
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi

  let ugf = -1
  let ugf_deg = 1e9
  let lg1k = -1e9
  let lg4k = -1e9
  meas ac ugf when loop_db=0 fall=1
  meas ac ugf_deg find loop_deg when loop_db=0 fall=1
  meas ac lg1k find loop_db at=1k
  meas ac lg4k find loop_db at=4k
  if ugf > 0
    if ugf_deg < 1e8
      let pm = 180 + ugf_deg
      echo offset $offset pm $&pm ugf $&ugf lg1k $&lg1k lg4k $&lg4k
      if pm < pm_worst
        let pm_worst = pm
      end
      if ugf < ugf_worst
        let ugf_worst = ugf
      end
      if lg1k < lg1k_worst
        let lg1k_worst = lg1k
      end
      if lg4k < lg4k_worst
        let lg4k_worst = lg4k
      end
      let points = points + 1
    end
  end
end

if points = 3
  echo "pm_deg = $&pm_worst"
  echo "ugf_hz = $&ugf_worst"
  echo "loop_gain_1k_db = $&lg1k_worst"
  echo "loop_gain_4k_db = $&lg4k_worst"
else
  echo "xloop: a crossing was not found, no figures printed"
end
.endc
.end
