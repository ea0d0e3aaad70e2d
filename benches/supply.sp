* supply: idle current of the whole macro at the nominal code
.include ../spice/biquad_lp.spice
.include fixture.spice

.param b0=1 b1=1 b2=0 b3=1 b4=1 b5=0

vdd vdd 0 pwl(0 0 10u {vdd})
vidle src vcm dc 0

.control
set num_threads=1
save i(vdd)
tran 1u 1m
meas tran idd_avg avg i(vdd) from=0.8m to=1m
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
