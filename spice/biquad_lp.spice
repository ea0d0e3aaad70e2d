* single-CCII- biquad low-pass macro
* ccii_core comes from the sign-off cell list, as its extracted layout or as spice/ccii_core.spice
.subckt biquad_lp vdd vss vin lp bp vcm ena trim0 trim1 trim2 trim3 trim4 trim5

* bias and references
xbias vdd vss ena nbias bias_gen
xref vdd vss ena nbias vinv vcm inv_bias

* conveyor, its X output and the EA's x input joined here; Z is the band-pass pin bp
xcore vdd vss vinv x x vin bp nbias ccii_core

* filter capacitors, one code for both; C1 faces its metal3 plates and their wiring to vss, C1z to lp
xc1 vdd vss vcm vss lp trim0 trim1 trim2 trim3 trim4 trim5 trim_bank
xc1z vdd vss vcm lp bp trim0 trim1 trim2 trim3 trim4 trim5 trim_bank

* Rx1 and Rz, one drawn leaf; the model bench simulates it and the wire loads as blocks
xres x lp bp vcm vss filter_res
xwires vss lp bp vcm vin nbias vinv trim0 trim1 trim2 trim3 trim4 trim5 wire_loads
xbalance bp vss z_balance
.ends

* The drawn banks put 0.86 pF of shunt on lp and 0.26 pF on Z at code 0, which lifts bp's gain
* at f0 at fast to 1 dB; 0.17 pF more on Z balances it. Its metal3 plate faces vss, not Z.
.subckt z_balance z vss
xcbalance z vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
.ends

* estimated wire loads of the top level, outside the drawn leaves, whose own wiring is extracted
.subckt wire_loads vss lp z vcm vin nbias vinv trim0 trim1 trim2 trim3 trim4 trim5
cwire_lp lp vss 43f
cwire_z z vss 30f
cwire_vcm vcm vss 40f
cwire_vin vin vss 10f
cwire_nbias nbias vss 20f
cwire_vinv vinv vss 20f
cwire_trim0 trim0 vss 25f
cwire_trim1 trim1 vss 25f
cwire_trim2 trim2 vss 25f
cwire_trim3 trim3 vss 25f
cwire_trim4 trim4 vss 25f
cwire_trim5 trim5 vss 25f
.ends
