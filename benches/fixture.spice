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
