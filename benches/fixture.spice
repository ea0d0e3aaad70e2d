* macro with its source impedance, load and trim pins
xdut vdd 0 vin lp bp vcm ena trim0 trim1 trim2 trim3 trim4 trim5 biquad_lp
rsource src vin 10k
* lp load: 1 pF unless a row sets cload; bp drives one gate of the next stage
.param cload=1p
cload lp 0 {cload}
cbp bp 0 0.2p

* enabled; ena follows the rail as a static CMOS level
eena ena 0 vdd 0 1

* trim pins at CMOS levels that follow the rail
etrim0 trim0 0 vdd 0 {b0}
etrim1 trim1 0 vdd 0 {b1}
etrim2 trim2 0 vdd 0 {b2}
etrim3 trim3 0 vdd 0 {b3}
etrim4 trim4 0 vdd 0 {b4}
etrim5 trim5 0 vdd 0 {b5}

* From a cold start the macro's operating point often falls to gmin stepping, which costs
* about 7 s a point on the drawn banks. These guesses, the running state at the trim's 1.3 V,
* let Newton converge at once in most runs; the solution moves by well under 0.1 mV.
.nodeset v(xdut.xref.reference)=0.512 v(xdut.xref.filter_mid)=0.512 v(xdut.xref.trip)=0.512
+ v(xdut.xref.filter_gate)=0.272 v(vcm)=0.512 v(xdut.nbias)=0.465 v(xdut.vinv)=1.040
+ v(xdut.x)=0.517 v(lp)=0.517 v(bp)=0.530
+ v(xdut.xcore.outp)=0.512 v(xdut.xcore.outn)=0.512 v(xdut.xcore.gp)=0.870 v(xdut.xcore.gn)=0.36
+ v(xdut.xcore.xxstage_v1)=0.490 v(xdut.xref.rise_out)=0.23 v(xdut.xref.fall_out)=0.23
+ v(xdut.xref.release)=1.300 v(xdut.xref.timer)=1.300 v(xdut.xref.agree)=1.300
