* psrr: rejection of a ripple on vdd at lp, vcm and lp - vcm, nominal code, vin held at vcm
.include ../spice/biquad_lp.spice
.include fixture.spice

* nominal code 27
.param b0=1 b1=1 b2=0 b3=1 b4=1 b5=0

vdd vdd 0 dc {vdd} ac 1
vidle src vcm dc 0

.control
set num_threads=1
save v(lp) v(vcm) i(vdd)

* operating point, whose current tells a running bias from a dead one
op
let idd_op_ua = -i(vdd)*1e6
let vcm_op_v = v(vcm)
echo "idd_op_ua = $&idd_op_ua"
echo "vcm_op_v = $&vcm_op_v"

* A dead bias draws almost nothing and rejects the ripple for the wrong reason,
* so print no rejection below 10 uA (a running macro draws 22 to 43 uA).
set running = 0
if idd_op_ua > 10
  set running = 1
end

ac dec 50 10 100k
let lp_db = db(v(lp))
let vcm_db = db(v(vcm))
* the next stage reads lp against the vcm reference
let lpvcm_db = db(v(lp) - v(vcm))

* A failed meas keeps the old value, so each starts far out of range and is checked.
let lp_217 = 1e9
let lp_1k = 1e9
let vcm_217 = 1e9
let vcm_1k = 1e9
let lpvcm_217 = 1e9
let lpvcm_1k = 1e9
meas ac lp_217 find lp_db at=217
meas ac lp_1k find lp_db at=1k
meas ac vcm_217 find vcm_db at=217
meas ac vcm_1k find vcm_db at=1k
meas ac lpvcm_217 find lpvcm_db at=217
meas ac lpvcm_1k find lpvcm_db at=1k

if $running = 1
  if lp_217 < 1e8 & lp_1k < 1e8 & vcm_217 < 1e8 & vcm_1k < 1e8 & lpvcm_217 < 1e8 & lpvcm_1k < 1e8
    let psrr_lp_217_db = -lp_217
    let psrr_lp_1k_db = -lp_1k
    let psrr_vcm_217_db = -vcm_217
    let psrr_vcm_1k_db = -vcm_1k
    let psrr_lp_vcm_217_db = -lpvcm_217
    let psrr_lp_vcm_1k_db = -lpvcm_1k
    echo "psrr_lp_217_db = $&psrr_lp_217_db"
    echo "psrr_lp_1k_db = $&psrr_lp_1k_db"
    echo "psrr_vcm_217_db = $&psrr_vcm_217_db"
    echo "psrr_vcm_1k_db = $&psrr_vcm_1k_db"
    echo "psrr_lp_vcm_217_db = $&psrr_lp_vcm_217_db"
    echo "psrr_lp_vcm_1k_db = $&psrr_lp_vcm_1k_db"
  else
    echo "psrr: a measure failed, no rejection printed"
  end
else
  echo "psrr: the bias did not start, no rejection printed"
end
.endc
.end
