* conveyor core: error amplifier, X stage and Z mirror
* x is the X pair's drains and xs the EA's x input; the level above joins them, so that a bench can break the loop between them
.subckt ccii_core vdd vss vinv x xs y z nbias
Xea vdd vss vinv xs y outp outn ccii_ea
Xxstage vdd vss vinv outp outn nbias x gp gn ccii_xstage
Xzmirror vdd vss gp gn z ccii_zmirror
.ends
