* supply current of the whole macro with ena low
.include ../spice/biquad_lp.spice
.include fixture.spice

* every bit high, where the bank's inverters leak most
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=1

vdd vdd 0 pwl(0 0 10u {vdd})
vidle src vcm dc 0

.control
set num_threads=1
save i(vdd) v(vcm) v(xdut.vinv) v(xdut.nbias)
alter eena gain=0
tran 1u 2m

* floating nodes inside the core drift for a while after power-up, so average late
* A failed meas keeps the old value, so it starts at one that prints nothing.
let idd_avg = 1
meas tran idd_avg avg i(vdd) from=1.8m to=2m
let last = length(time) - 1
let vcm_off_mv = v(vcm)[last]*1e3
let vinv_off_mv = v(xdut.vinv)[last]*1e3
let nbias_off_mv = v(xdut.nbias)[last]*1e3
echo "vcm_off_mv = $&vcm_off_mv"
echo "vinv_off_mv = $&vinv_off_mv"
echo "nbias_off_mv = $&nbias_off_mv"
if idd_avg < 0
  let idd_off_na = -idd_avg*1e9
  echo "idd_off_na = $&idd_off_na"
end
.endc
.end
