v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p_nbias lab=nbias}
C {devices/opin.sym} -400 -280 0 0 {name=p_vinv lab=vinv}
C {devices/opin.sym} -400 -240 0 0 {name=p_vcm lab=vcm}
T {Rail replica} -160 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M_replica_p_0
W=2.4
L=2
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.1208
nrs=0.1208
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vinv}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=rail_trip}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=rail_trip}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vinv}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -50 -300 0 0 {name=M_replica_p_1
W=2.4
L=2
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.1208
nrs=0.1208
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -30 -330 0 1 {name=l301 lab=vinv}
C {devices/lab_pin.sym} -30 -270 0 1 {name=l302 lab=rail_trip}
C {devices/lab_pin.sym} -70 -300 0 0 {name=l303 lab=rail_trip}
C {devices/lab_pin.sym} -30 -300 0 1 {name=l304 lab=vinv}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -300 0 0 {name=M_replica_p_2
W=2.4
L=2
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.1208
nrs=0.1208
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l305 lab=vinv}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l306 lab=rail_trip}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l307 lab=rail_trip}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l308 lab=vinv}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 -300 0 0 {name=M_replica_p_3
W=2.4
L=2
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.1208
nrs=0.1208
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -130 -330 0 1 {name=l309 lab=vinv}
C {devices/lab_pin.sym} -130 -270 0 1 {name=l310 lab=rail_trip}
C {devices/lab_pin.sym} -170 -300 0 0 {name=l311 lab=rail_trip}
C {devices/lab_pin.sym} -130 -300 0 1 {name=l312 lab=vinv}
T {Four of the EA's unit PMOS} 60 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M_replica_n_0
W=1.2
L=2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=rail_trip}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=rail_trip}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -50 0 0 0 {name=M_replica_n_1
W=1.2
L=2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -30 -30 0 1 {name=l313 lab=rail_trip}
C {devices/lab_pin.sym} -70 0 0 0 {name=l314 lab=rail_trip}
C {devices/lab_pin.sym} -30 30 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} -30 0 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=M_replica_n_2
W=1.2
L=2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l317 lab=rail_trip}
C {devices/lab_pin.sym} -120 0 0 0 {name=l318 lab=rail_trip}
C {devices/lab_pin.sym} -80 30 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} -80 0 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -150 0 0 0 {name=M_replica_n_3
W=1.2
L=2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -130 -30 0 1 {name=l321 lab=rail_trip}
C {devices/lab_pin.sym} -170 0 0 0 {name=l322 lab=rail_trip}
C {devices/lab_pin.sym} -130 30 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} -130 0 0 1 {name=l324 lab=vss}
T {Four EA units carrying 8 IB, so the loop
below sets every EA unit to 2 IB (0.5 uA at tt).
Its trip node moves with vinv, so it only
senses current and never sets vcm} -250 60 0 0 0.25 0.25 {}
T {Replica current sense} 300 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M_sense
W=1.2
L=2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=sense}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=rail_trip}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {One EA unit NMOS, so it copies a quarter
of the replica current at the same density} 200 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M_sense_diode
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l14 lab=sense}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l15 lab=sense}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M_sense_diode_2
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l402 lab=sense}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l403 lab=sense}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l404 lab=vdd}
T {Two W = 2 diodes of the 1:2 sense mirror} 200 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M_sense_mirror
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l18 lab=pass_gate}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l19 lab=sense}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l20 lab=vdd}
T {Half the sense current balances M_reference,
so the replica settles at 4 x 2 IB = 8 IB.
Repeated W = 2 devices keep one model bin.
L=4 on both for gain at pass_gate} 520 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M_reference
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 lab=pass_gate}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 lab=vss}
T {One nbias unit, IB} 520 60 0 0 0.25 0.25 {}
T {vinv rail} 900 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M_pass
W=10
L=0.5
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l26 lab=vinv}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l27 lab=pass_gate}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l28 lab=vdd}
T {Carries the EA and the rail replica, about
22 uA at tt. W/L=20 keeps the dropout near
10 mV at slow, where pass_gate sits at vss
and vinv follows vdd} 1000 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -650 0 0 {name=C_gate
W=40
L=40
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 600 -680 0 1 {name=l29 lab=pass_gate}
C {devices/lab_pin.sym} 600 -620 0 1 {name=l30 lab=vdd}
T {About 3.2 pF. Sets the dominant pole of the
vinv loop at pass_gate, 70 kHz crossover at tt.
Tied to vdd so the pass gate follows supply steps} 680 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C_rail
W=125
L=125
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l31 lab=vinv}
C {devices/lab_pin.sym} 900 30 0 1 {name=l32 lab=vss}
T {About 31 pF. Holds vinv above the loop
crossover, where the EA's supply current
moves with the signal. At 7.2 pF the rail's
impedance peaked near 1 MHz and took the
conveyor's margin at fast, vcm + 0.25 V} 980 -40 0 0 0.25 0.25 {}
T {Reference replica} -160 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M_feed_sink
W=2
L=4
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l33 lab=feed}
C {devices/lab_pin.sym} -20 900 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 20 930 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l36 lab=vss}
T {One nbias unit, IB} -100 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M_feed_diode
W=2
L=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l38 lab=feed}
C {devices/lab_pin.sym} -20 600 0 0 {name=l39 lab=feed}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
T {Diode of the 1:4 feed mirror. W/L of 1
keeps the copies' saturation voltage near
0.1 V, inside the 0.26 V left above
reference_top at tt} -250 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=M_feed_1
W=2
L=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l85 lab=reference_top}
C {devices/lab_pin.sym} 180 600 0 0 {name=l86 lab=feed}
C {devices/lab_pin.sym} 220 600 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M_feed_2
W=2
L=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 320 630 0 1 {name=l89 lab=reference_top}
C {devices/lab_pin.sym} 280 600 0 0 {name=l90 lab=feed}
C {devices/lab_pin.sym} 320 600 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M_feed_3
W=2
L=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l93 lab=reference_top}
C {devices/lab_pin.sym} 380 600 0 0 {name=l94 lab=feed}
C {devices/lab_pin.sym} 420 600 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=M_feed_4
W=2
L=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 570 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 520 630 0 1 {name=l97 lab=reference_top}
C {devices/lab_pin.sym} 480 600 0 0 {name=l98 lab=feed}
C {devices/lab_pin.sym} 520 600 0 1 {name=l99 lab=vdd}
T {Four copies of M_feed_diode give 4 IB into the
half-size replica. One W=8 device would carry only
2.3 IB, because it falls in another model bin.
At slow the copies run out of headroom and the
replica takes what is left, which still depends
only on vdd and IB} 200 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M_reference_p_0
W=2.4
L=2
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.1208
nrs=0.1208
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 1 {name=l45 lab=reference_top}
C {devices/lab_pin.sym} 620 630 0 1 {name=l46 lab=trip}
C {devices/lab_pin.sym} 580 600 0 0 {name=l47 lab=trip}
C {devices/lab_pin.sym} 620 600 0 1 {name=l48 lab=reference_top}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 600 0 0 {name=M_reference_p_1
W=2.4
L=2
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0.1208
nrs=0.1208
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 570 570 0 1 {name=l325 lab=reference_top}
C {devices/lab_pin.sym} 570 630 0 1 {name=l326 lab=trip}
C {devices/lab_pin.sym} 530 600 0 0 {name=l327 lab=trip}
C {devices/lab_pin.sym} 570 600 0 1 {name=l328 lab=reference_top}
T {Two units, half the rail replica's PMOS,
body at its source like the EA's PMOS} 660 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=M_reference_n_0
W=1.2
L=2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 870 0 1 {name=l49 lab=trip}
C {devices/lab_pin.sym} 580 900 0 0 {name=l50 lab=trip}
C {devices/lab_pin.sym} 620 930 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 900 0 0 {name=M_reference_n_1
W=1.2
L=2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417
nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 570 870 0 1 {name=l329 lab=trip}
C {devices/lab_pin.sym} 530 900 0 0 {name=l330 lab=trip}
C {devices/lab_pin.sym} 570 930 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 570 900 0 1 {name=l332 lab=vss}
T {Two units, half the rail replica's NMOS. Nothing on this
branch touches vinv, so trip, the
reference for vcm, stays quiet when
the EA's supply current moves} 660 880 0 0 0.25 0.25 {}
T {vcm buffer} 1400 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=M_tail
W=2
L=8
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l56 lab=vss}
T {Half a unit, IB/2. A low tail keeps the
pair's gm low, so the Miller capacitor
needed at 100 pF load stays small} 1580 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=M_input_feedback
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l57 lab=load}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l60 lab=vss}
T {Pair with M_input_trip} 1250 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=M_input_trip
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l61 lab=drive}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l62 lab=trip}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l63 lab=tail}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l64 lab=vss}
T {Weak inversion at 60 nA, which keeps
the tail above 0.1 V with vcm at 0.53 V
at slow} 1780 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M_load_diode
W=1
L=2
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l66 lab=load}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l67 lab=load}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l68 lab=vdd}
T {Pair with M_load_mirror,
0.125 uA per square} 1250 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=M_load_mirror
W=1
L=2
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l70 lab=drive}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l71 lab=load}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l72 lab=vdd}
T {drive sits one output Vsg below vdd,
close to the diode's own Vsd, which keeps
the mirror's systematic offset small} 1780 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=M_output_p
W=20
L=1
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145
nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l74 lab=vcm}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l75 lab=drive}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l76 lab=vdd}
T {Output stage from vdd, not vinv, so the EA's
supply ripple has no path into vcm. W=20 keeps
2.4 uA in weak inversion for the most gm per uA} 2180 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M_output_sink
W=16
L=4
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.018
nrs=0.018
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l80 lab=vss}
T {Eight units' width in one device, which the
model bins make about 10 IB (2.4 uA at tt).
The output is class A, so this must stay above
the 1 uA that the pin may push in at the lowest IB} 2180 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -450 0 0 {name=C_miller
W=46
L=46
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1900 -480 0 1 {name=l101 lab=miller_mid}
C {devices/lab_pin.sym} 1900 -420 0 1 {name=l102 lab=vcm}
T {About 4.4 pF, top plate away from vcm.
Sized with R_zero for 100 pF on vcm with
1 uA pushed in, where the output pole is lowest} 1980 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -450 0 0 {name=R_zero
W=0.35
L=420
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -480 0 1 {name=l103 lab=drive}
C {devices/lab_pin.sym} 1800 -420 0 1 {name=l104 lab=miller_mid}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l105 lab=vss}
T {About 400 kohm. Puts a left-half-plane zero
near 100 kHz, above the crossover, which buys
back the margin at 100 pF and lets C_miller
halve, so the output impedance halves too} 1500 -640 0 0 0.25 0.25 {}
