* single-CCII- biquad low-pass macro
* ccii_core comes from the sign-off cell list, as its extracted layout or as spice/ccii_core.spice
.subckt biquad_lp vdd vss vin lp bp vcm ena trim0 trim1 trim2 trim3 trim4 trim5

* bias and references
xbias vdd vss ena nbias bias_gen
xref vdd vss ena nbias vinv vcm inv_bias

* conveyor, its X output and the EA's x input joined here; Z is the band-pass pin bp
xcore vdd vss vinv x x vin bp nbias ccii_core

* filter capacitors, one code for both
xc1 vdd vss vcm lp vss trim0 trim1 trim2 trim3 trim4 trim5 trim_bank
xc1z vdd vss vcm lp bp trim0 trim1 trim2 trim3 trim4 trim5 trim_bank

* Rx1 and Rz; the model bench simulates both strings and the wire loads as blocks
xrx1 x lp vss filter_rx1
xrz bp vcm vss filter_rz
xwires vss lp bp vcm vin nbias vinv trim0 trim1 trim2 trim3 trim4 trim5 wire_loads
.ends

* Rx1 and Rz from one 87.9 kohm segment so that Q rests on their ratio; eight and sixteen in series
* keep the poly capacitance spread along the line
.subckt filter_rx1 a b sub
xrx1_0 a rx1_1 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrx1_1 rx1_1 rx1_2 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrx1_2 rx1_2 rx1_3 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrx1_3 rx1_3 rx1_4 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrx1_4 rx1_4 rx1_5 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrx1_5 rx1_5 rx1_6 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrx1_6 rx1_6 rx1_7 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrx1_7 rx1_7 b sub sky130_fd_pr__res_high_po w=1.41 l=380
.ends

.subckt filter_rz a b sub
xrz_0 a rz_1 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_1 rz_1 rz_2 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_2 rz_2 rz_3 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_3 rz_3 rz_4 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_4 rz_4 rz_5 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_5 rz_5 rz_6 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_6 rz_6 rz_7 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_7 rz_7 rz_8 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_8 rz_8 rz_9 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_9 rz_9 rz_10 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_10 rz_10 rz_11 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_11 rz_11 rz_12 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_12 rz_12 rz_13 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_13 rz_13 rz_14 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_14 rz_14 rz_15 sub sky130_fd_pr__res_high_po w=1.41 l=380
xrz_15 rz_15 b sub sky130_fd_pr__res_high_po w=1.41 l=380
.ends

* estimated wire loads outside the drawn core, whose own wiring is extracted
* lp also carries the met3 plates of both banks over substrate, 12,370 um2 each at 12.4 aF/um2
.subckt wire_loads vss lp z vcm vin nbias vinv trim0 trim1 trim2 trim3 trim4 trim5
cwire_lp lp vss 350f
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
