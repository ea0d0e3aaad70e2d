* trim_bank capacitance, part-5 series resistance and leakage at 8 kHz

.param vcm_level = {0.45*vdd}
.param top_offset = 0
.param bot_offset = 0
.param top_ac = 1
.param bot_ac = 0
.param bot_grounded = 0
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param b4 = 0
.param b5 = 0

* Lower gmin, because the default 1 pS across every junction would set the leakage figure.
.option gmin=1e-15

* supply and the vcm buffer's output resistance
vsupply vdd 0 {vdd}
vcommon vcm_source 0 {vcm_level}
rcommon vcm_source vcm 10k

* top as lp, bot as the z node of C1z
vtop top_source 0 dc {vcm_level + top_offset} ac {top_ac}
rtop top_source top 10k
vbot bot_source 0 dc {(1 - bot_grounded)*(vcm_level + bot_offset)} ac {bot_ac}
rbot bot_source bot 10k

* code pins
vbit0 b0_source 0 {b0*vdd}
vbit1 b1_source 0 {b1*vdd}
vbit2 b2_source 0 {b2*vdd}
vbit3 b3_source 0 {b3*vdd}
vbit4 b4_source 0 {b4*vdd}
vbit5 b5_source 0 {b5*vdd}
rbit0 b0_source b0 1k
rbit1 b1_source b1 1k
rbit2 b2_source b2 1k
rbit3 b3_source b3 1k
rbit4 b4_source b4 1k
rbit5 b5_source b5 1k

xbank vdd 0 vcm top bot b0 b1 b2 b3 b4 b5 trim_bank

.control
set num_threads=1
save top bot vtop#branch vcommon#branch
let w = 2*pi*8e3

* The bank admittance is the current leaving bot through rbot over the voltage across the bank,
* and what top draws beyond it is its own shunt to ground. Every value goes to a variable and
* every plot is destroyed once read, so an analysis that fails leaves nothing stale to read.

* codes at vcm
foreach code 0 1 27 63 32
  let rest = $code
  let i = 0
  repeat 6
    let bit = rest - 2*floor(rest/2)
    alterparam b$&i = $&bit
    let rest = floor(rest/2)
    let i = i + 1
  end
  reset
  ac lin 1 8k 8k
  let y = (v(bot)/1e4)/(v(top) - v(bot))
  let g = real(y)
  let c = imag(y)/w
  let shunt = imag(((1 - v(top))/1e4 - v(bot)/1e4)/v(top))/w
  set g_$code = "$&g"
  set c_$code = "$&c"
  set top_shunt_$code = "$&shunt"
  destroy all
end

* bot shunt at codes 63 and 0, driven from bot
alterparam top_ac = 0
alterparam bot_ac = 1
foreach code 63 0
  let level = $code/63
  alterparam b0 = $&level
  alterparam b1 = $&level
  alterparam b2 = $&level
  alterparam b3 = $&level
  alterparam b4 = $&level
  alterparam b5 = $&level
  reset
  ac lin 1 8k 8k
  let shunt = imag(((1 - v(bot))/1e4 - v(top)/1e4)/v(bot))/w
  set bot_shunt_$code = "$&shunt"
  destroy all
end
alterparam top_ac = 1
alterparam bot_ac = 0

* part 5 alone over the swing, as code 32 less code 0 with top and bot moved together
let part5_rs_max = 0
let part5_offset = 0
let k = 0
repeat 13
  let offset = -0.3 + 0.05*k
  alterparam top_offset = $&offset
  alterparam bot_offset = $&offset
  alterparam b5 = 0
  reset
  ac lin 1 8k 8k
  let y = (v(bot)/1e4)/(v(top) - v(bot))
  let g = real(y)
  let b = imag(y)
  set off_g = "$&g"
  set off_b = "$&b"
  destroy all
  alterparam b5 = 1
  reset
  ac lin 1 8k 8k
  let y = (v(bot)/1e4)/(v(top) - v(bot))
  let g = real(y)
  let b = imag(y)
  set on_g = "$&g"
  set on_b = "$&b"
  destroy all
  let dg = $on_g - $off_g
  let db = $on_b - $off_b
  let rs = dg/(dg^2 + db^2)
  if rs > part5_rs_max
    let part5_rs_max = rs
    let part5_offset = offset
    let part5_phase = atan(dg/db)
  end
  let k = k + 1
end

* leakage at code 0, top 0.3 V either side of vcm
alterparam b5 = 0
alterparam bot_offset = 0
alterparam top_offset = 0.3
reset
op
let leak = -i(vtop)
set leak_high = "$&leak"
destroy all
alterparam top_offset = -0.3
reset
op
let leak = -i(vtop)
set leak_low = "$&leak"
destroy all

* vcm load at code 0 with bot at vss, as in the C1 bank
alterparam top_offset = 0
alterparam bot_grounded = 1
reset
op
let load = -i(vcommon)
set vcm_load = "$&load"
destroy all

* figures
let c0_pf = 1e12*$c_0
let c1_pf = 1e12*$c_1
let c27_pf = 1e12*$c_27
let c63_pf = 1e12*$c_63
let step_pct = 100*($c_1 - $c_0)/$c_0
let span = $c_63/$c_0
let top_shunt0_ff = 1e15*$top_shunt_0
let top_shunt63_ff = 1e15*$top_shunt_63
let bot_shunt0_ff = 1e15*$bot_shunt_0
let bot_shunt63_ff = 1e15*$bot_shunt_63
let part5_g = $g_32 - $g_0
let part5_b = w*($c_32 - $c_0)
let part5_rs_kohm = 1e-3*part5_g/(part5_g^2 + part5_b^2)
let part5_rs_max_kohm = 1e-3*part5_rs_max
let part5_phase_mdeg = 1e3*180/pi*part5_phase
let part5_worst_offset_mv = 1e3*part5_offset
let rleak_gohm = 1e-9*0.6/($leak_high - $leak_low)
let leak_high_pa = 1e12*$leak_high
let leak_low_pa = 1e12*$leak_low
let vcm_load_na = 1e9*$vcm_load

echo "c0_pf = $&c0_pf"
echo "c1_pf = $&c1_pf"
echo "c27_pf = $&c27_pf"
echo "c63_pf = $&c63_pf"
echo "step_pct = $&step_pct"
echo "span = $&span"
echo "part5_rs_kohm = $&part5_rs_kohm"
echo "part5_rs_max_kohm = $&part5_rs_max_kohm"
echo "part5_phase_mdeg = $&part5_phase_mdeg"
echo "part5_worst_offset_mv = $&part5_worst_offset_mv"
echo "rleak_gohm = $&rleak_gohm"
echo "leak_high_pa = $&leak_high_pa"
echo "leak_low_pa = $&leak_low_pa"
echo "top_shunt0_ff = $&top_shunt0_ff"
echo "top_shunt63_ff = $&top_shunt63_ff"
echo "bot_shunt0_ff = $&bot_shunt0_ff"
echo "bot_shunt63_ff = $&bot_shunt63_ff"
echo "vcm_load_na = $&vcm_load_na"
.endc

.end
