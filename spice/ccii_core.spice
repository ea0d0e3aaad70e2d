* conveyor core: error amplifier, X stage and Z mirror
.subckt ccii_core vdd vss vinv x y z nbias
Xea vdd vss vinv x y outp outn ccii_ea
Xxstage vdd vss outp outn nbias x gp gn ccii_xstage
Xzmirror vdd vss gp gn z ccii_zmirror
.ends
