* blocks of the macro, each on its own, for the error-and-noise model

* supply, bias and the vcm reference
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias bias_gen
xref vdd 0 vdd nbias vinv vcm inv_bias

* Y and Z return to an independent source set to the vcm level after the first op,
* so that neither the reference's noise nor its output impedance reaches the core figures
vref ref 0 dc 0.55

* conveyor core: Y driven, X open but for a test current out of it, Z held at the reference
vy y ref dc 0 ac 0
xcore vdd 0 vinv x x y z nbias ccii_core
ix x 0 dc 0 ac 0
vz z ref dc 0 ac 0
hz zcurrent 0 vz 1

* one trim bank, top and bot each held at the reference through a source
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vtop top ref dc 0 ac 0
vbot bot ref dc 0 ac 0
xbank vdd 0 ref top bot bit0 bit1 bit2 bit3 bit4 bit5 trim_bank

* Rx1 and Rz strings, both ends held at the reference
vrx1a rx1a ref dc 0 ac 0
vrx1b rx1b ref dc 0 ac 0
vrza rza ref dc 0 ac 0
vrzb rzb ref dc 0 ac 0
xres rx1a rx1b rza rzb 0 filter_res

* wire loads and Z's balance capacitor, each net driven from its own source
vwlp wlp 0 dc 0 ac 0
vwz wz 0 dc 0 ac 0
xwires 0 wlp wz 0 0 0 0 0 0 0 0 0 0 wire_loads
xbalance wz 0 z_balance
