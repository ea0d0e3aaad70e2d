* function: the whole macro from power-up at the nominal code, two tones in
.include ../spice/biquad_lp.spice
.include fixture.spice

* nominal code 27
.param b0=1 b1=1 b2=0 b3=1 b4=1 b5=0
.param tramp=10u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vtone1k src mid dc 0 sin(0 0.15 1k 1m)
vtone32k mid vcm dc 0 sin(0 0.05 32k 1m)

.control
set num_threads=1
save v(lp) v(vin)
tran 0.25u 4m 0 0.25u
wrdata function.txt v(lp) v(vin)
.endc
.end
