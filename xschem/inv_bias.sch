v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p_ena lab=ena}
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
W=40
L=2
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0.0072
nrs=0.0072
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
and vinv follows vdd. L=2, because at L=0.5
it leaked 60 nA at fast with ena low} 1000 -360 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1520 70 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l56 lab=vss}
T {Four nbias units with M_tail_1 to M_tail_3, 4 IB.
The pair's current sets the buffer's white noise,
about 70 nV/rtHz at vcm with 0.5 uA a side} 1580 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=M_input_feedback
W=32
L=2
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0.0091
nrs=0.0091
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
W=32
L=2
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0.0091
nrs=0.0091
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l61 lab=drive}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l62 lab=reference}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l63 lab=tail}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l64 lab=vss}
T {Weak inversion at 0.5 uA, W/L = 16, which keeps
the tail above 0.1 V with vcm at 0.52 V at slow.
64 um2 a device for flicker} 1780 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=M_load_diode
W=16
L=4
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.0181
nrs=0.0181
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l66 lab=load}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l67 lab=load}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l68 lab=vdd}
T {Pair with M_load_mirror, 0.125 uA per square
like M_output_p, and 64 um2 for flicker} 1250 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=M_load_mirror
W=16
L=4
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.0181
nrs=0.0181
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
W=92
L=92
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1900 -480 0 1 {name=l101 lab=miller_mid}
C {devices/lab_pin.sym} 1900 -420 0 1 {name=l102 lab=vcm}
T {About 17 pF, top plate away from vcm. It scales
with the pair's gm. Sized with R_zero for 100 pF on vcm
with 1 uA pushed in, where the output pole is lowest} 1980 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -450 0 0 {name=R_zero
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -480 0 1 {name=l103 lab=drive}
C {devices/lab_pin.sym} 1800 -420 0 1 {name=l104 lab=miller_mid}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l105 lab=vss}
T {About 190 kohm. Puts a left-half-plane zero
near 50 kHz, on the output pole at 100 pF with
1 uA pushed in, which buys back the margin there} 1500 -640 0 0 0.25 0.25 {}
T {Enable} 2600 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=M_disable_p
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l900 lab=vdd}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l901 lab=ena}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l902 lab=disable}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l903 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M_disable_n
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l904 lab=disable}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l905 lab=ena}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l906 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l907 lab=vss}
T {Switch driver for disable, driving two small
gates. Standard Vt at L=0.5: at the bank's
L=0.15 the off device leaks 7 nA at fast} 2500 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=M_hold_gate
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l908 lab=vdd}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l909 lab=ena}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l910 lab=pass_gate}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l911 lab=vdd}
T {Holds pass_gate at vdd, so M_pass is off.
Only leakage opposes it. L=2 keeps its own
leakage out of the vinv loop at fast} 2950 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=M_hold_drive
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l912 lab=vdd}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l913 lab=ena}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l914 lab=drive}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l915 lab=vdd}
T {Holds drive at vdd, so M_output_p is off.
Sized as M_hold_gate} 3250 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=M_hold_vinv
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l916 lab=vinv}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l917 lab=disable}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l918 lab=vss}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l919 lab=vss}
T {Holds vinv at vss against M_pass's leakage,
about 5 nA at fast, and empties C_rail in a
few us. L=1 keeps its own leakage from the rail} 2850 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M_hold_vcm
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l920 lab=vcm}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l921 lab=disable}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l922 lab=vss}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l923 lab=vss}
T {Holds vcm at vss. W/L = 2 empties 100 pF
on the pin within about 10 us} 3150 150 0 0 0.25 0.25 {}
T {Reference filter} 900 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C_filter
W=100
L=100
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l1200600a lab=reference}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l1200600b lab=vss}
T {Timer} 1500 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=M_timer_sink
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l908 lab=timer_feed}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l909 lab=nbias}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l910 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l911 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=M_timer_diode
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l912 lab=vdd}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l913 lab=timer_feed}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l914 lab=timer_feed}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l915 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=M_timer_source
W=0.42
L=8
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l916 lab=vdd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l917 lab=timer_feed}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l918 lab=timer}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l919 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=C_timer
W=32
L=32
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 870 0 1 {name=l1800900a lab=timer}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l1800900b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M_timer_reset
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l920 lab=timer}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l921 lab=disable}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l922 lab=vss}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l923 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 900 0 0 {name=M_bypass
W=4
L=0.35
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 870 0 1 {name=l904 lab=trip}
C {devices/lab_pin.sym} 880 900 0 0 {name=l905 lab=release}
C {devices/lab_pin.sym} 920 930 0 1 {name=l906 lab=reference}
C {devices/lab_pin.sym} 920 900 0 1 {name=l907 lab=trip}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M_settling_p
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l908 lab=vdd}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l909 lab=timer}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l910 lab=settling}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l911 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=M_settling_n
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l912 lab=settling}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l913 lab=timer}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l914 lab=vss}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l915 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=M_release_p
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l916 lab=vdd}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l917 lab=settling}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l918 lab=release}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l919 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=M_release_n
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 870 0 1 {name=l920 lab=release}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l921 lab=settling}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l922 lab=vss}
C {devices/lab_pin.sym} 2720 900 0 1 {name=l923 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 250 0 0 {name=M_tail_1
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
C {devices/lab_pin.sym} 1620 220 0 1 {name=l900 lab=tail}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l901 lab=nbias}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l902 lab=vss}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l903 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 250 0 0 {name=M_tail_2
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
C {devices/lab_pin.sym} 1720 220 0 1 {name=l904 lab=tail}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l905 lab=nbias}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l906 lab=vss}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l907 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 250 0 0 {name=M_tail_3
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
C {devices/lab_pin.sym} 1820 220 0 1 {name=l908 lab=tail}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l909 lab=nbias}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l910 lab=vss}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l911 lab=vss}
T {About 20 pF. With M_filter_0 and M_filter_1 the corner
from trip to vcm sits near 3 Hz at slow, 5 Hz at tt and 9 Hz
at fast, so neither trip noise nor nbias noise reaches vcm} 1250 660 0 0 0.25 0.25 {}
T {Shorts the filter until the timer runs out: at power-up,
after ena, and after any parting of trip and reference.
W/L = 11 fills C_filter in a few us at slow, where its gate
sees only trip. Well on trip, as the filter units} 700 960 0 0 0.25 0.25 {}
T {A long copy of an nbias unit, about 7 nA} 1400 960 0 0 0.25 0.25 {}
T {1:8 mirror, about 1 nA into C_timer} 1600 520 0 0 0.25 0.25 {}
T {About 2 pF. It crosses the inverter's threshold
about 1.5 ms after the bias starts at tt (0.95 ms at
fast, 1.8 ms at slow). That outlasts a 1 ms vdd ramp:
the filter must not close before vcm is final} 1700 960 0 0 0.25 0.25 {}
T {Empties C_timer while ena is low,
so the next wake bypasses the filter again} 2050 1060 0 0 0.25 0.25 {}
T {Two inverters square the timer's slow ramp, so
M_bypass opens at once. L=0.5 for leakage at fast.
Their through current flows only while the timer crosses} 2350 960 0 0 0.25 0.25 {}
T {Bounded filter} 3040 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 600 0 0 {name=M_filter_0
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 570 0 1 {name=lw1 lab=filter_mid}
C {devices/lab_pin.sym} 3080 600 0 0 {name=lw2 lab=filter_gate}
C {devices/lab_pin.sym} 3120 630 0 1 {name=lw3 lab=reference}
C {devices/lab_pin.sym} 3120 600 0 1 {name=lw4 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 600 0 0 {name=M_filter_1
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 570 0 1 {name=lw5 lab=trip}
C {devices/lab_pin.sym} 3180 600 0 0 {name=lw6 lab=filter_gate}
C {devices/lab_pin.sym} 3220 630 0 1 {name=lw7 lab=filter_mid}
C {devices/lab_pin.sym} 3220 600 0 1 {name=lw8 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 600 0 0 {name=M_filter_replica_0
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 570 0 1 {name=lw9 lab=trip}
C {devices/lab_pin.sym} 3380 600 0 0 {name=lw10 lab=filter_gate}
C {devices/lab_pin.sym} 3420 630 0 1 {name=lw11 lab=filter_gate}
C {devices/lab_pin.sym} 3420 600 0 1 {name=lw12 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3450 600 0 0 {name=M_filter_replica_1
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3470 570 0 1 {name=lw13 lab=trip}
C {devices/lab_pin.sym} 3430 600 0 0 {name=lw14 lab=filter_gate}
C {devices/lab_pin.sym} 3470 630 0 1 {name=lw15 lab=filter_gate}
C {devices/lab_pin.sym} 3470 600 0 1 {name=lw16 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 600 0 0 {name=M_filter_replica_2
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 570 0 1 {name=lw17 lab=trip}
C {devices/lab_pin.sym} 3480 600 0 0 {name=lw18 lab=filter_gate}
C {devices/lab_pin.sym} 3520 630 0 1 {name=lw19 lab=filter_gate}
C {devices/lab_pin.sym} 3520 600 0 1 {name=lw20 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3550 600 0 0 {name=M_filter_replica_3
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3570 570 0 1 {name=lw21 lab=trip}
C {devices/lab_pin.sym} 3530 600 0 0 {name=lw22 lab=filter_gate}
C {devices/lab_pin.sym} 3570 630 0 1 {name=lw23 lab=filter_gate}
C {devices/lab_pin.sym} 3570 600 0 1 {name=lw24 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 600 0 0 {name=M_filter_replica_4
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 570 0 1 {name=lw25 lab=trip}
C {devices/lab_pin.sym} 3580 600 0 0 {name=lw26 lab=filter_gate}
C {devices/lab_pin.sym} 3620 630 0 1 {name=lw27 lab=filter_gate}
C {devices/lab_pin.sym} 3620 600 0 1 {name=lw28 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3650 600 0 0 {name=M_filter_replica_5
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3670 570 0 1 {name=lw29 lab=trip}
C {devices/lab_pin.sym} 3630 600 0 0 {name=lw30 lab=filter_gate}
C {devices/lab_pin.sym} 3670 630 0 1 {name=lw31 lab=filter_gate}
C {devices/lab_pin.sym} 3670 600 0 1 {name=lw32 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 600 0 0 {name=M_filter_replica_6
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 570 0 1 {name=lw33 lab=trip}
C {devices/lab_pin.sym} 3680 600 0 0 {name=lw34 lab=filter_gate}
C {devices/lab_pin.sym} 3720 630 0 1 {name=lw35 lab=filter_gate}
C {devices/lab_pin.sym} 3720 600 0 1 {name=lw36 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3750 600 0 0 {name=M_filter_replica_7
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3770 570 0 1 {name=lw37 lab=trip}
C {devices/lab_pin.sym} 3730 600 0 0 {name=lw38 lab=filter_gate}
C {devices/lab_pin.sym} 3770 630 0 1 {name=lw39 lab=filter_gate}
C {devices/lab_pin.sym} 3770 600 0 1 {name=lw40 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 600 0 0 {name=M_filter_replica_8
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 570 0 1 {name=lw41 lab=trip}
C {devices/lab_pin.sym} 3780 600 0 0 {name=lw42 lab=filter_gate}
C {devices/lab_pin.sym} 3820 630 0 1 {name=lw43 lab=filter_gate}
C {devices/lab_pin.sym} 3820 600 0 1 {name=lw44 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3850 600 0 0 {name=M_filter_replica_9
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3870 570 0 1 {name=lw45 lab=trip}
C {devices/lab_pin.sym} 3830 600 0 0 {name=lw46 lab=filter_gate}
C {devices/lab_pin.sym} 3870 630 0 1 {name=lw47 lab=filter_gate}
C {devices/lab_pin.sym} 3870 600 0 1 {name=lw48 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 600 0 0 {name=M_filter_replica_10
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 570 0 1 {name=lw49 lab=trip}
C {devices/lab_pin.sym} 3880 600 0 0 {name=lw50 lab=filter_gate}
C {devices/lab_pin.sym} 3920 630 0 1 {name=lw51 lab=filter_gate}
C {devices/lab_pin.sym} 3920 600 0 1 {name=lw52 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3950 600 0 0 {name=M_filter_replica_11
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3970 570 0 1 {name=lw53 lab=trip}
C {devices/lab_pin.sym} 3930 600 0 0 {name=lw54 lab=filter_gate}
C {devices/lab_pin.sym} 3970 630 0 1 {name=lw55 lab=filter_gate}
C {devices/lab_pin.sym} 3970 600 0 1 {name=lw56 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 600 0 0 {name=M_filter_replica_12
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 570 0 1 {name=lw57 lab=trip}
C {devices/lab_pin.sym} 3980 600 0 0 {name=lw58 lab=filter_gate}
C {devices/lab_pin.sym} 4020 630 0 1 {name=lw59 lab=filter_gate}
C {devices/lab_pin.sym} 4020 600 0 1 {name=lw60 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4050 600 0 0 {name=M_filter_replica_13
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4070 570 0 1 {name=lw61 lab=trip}
C {devices/lab_pin.sym} 4030 600 0 0 {name=lw62 lab=filter_gate}
C {devices/lab_pin.sym} 4070 630 0 1 {name=lw63 lab=filter_gate}
C {devices/lab_pin.sym} 4070 600 0 1 {name=lw64 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 600 0 0 {name=M_filter_replica_14
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 570 0 1 {name=lw65 lab=trip}
C {devices/lab_pin.sym} 4080 600 0 0 {name=lw66 lab=filter_gate}
C {devices/lab_pin.sym} 4120 630 0 1 {name=lw67 lab=filter_gate}
C {devices/lab_pin.sym} 4120 600 0 1 {name=lw68 lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4150 600 0 0 {name=M_filter_replica_15
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4170 570 0 1 {name=lw69 lab=trip}
C {devices/lab_pin.sym} 4130 600 0 0 {name=lw70 lab=filter_gate}
C {devices/lab_pin.sym} 4170 630 0 1 {name=lw71 lab=filter_gate}
C {devices/lab_pin.sym} 4170 600 0 1 {name=lw72 lab=trip}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 900 0 0 {name=M_filter_sink
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 870 0 1 {name=lw73 lab=filter_gate}
C {devices/lab_pin.sym} 3380 900 0 0 {name=lw74 lab=nbias}
C {devices/lab_pin.sym} 3420 930 0 1 {name=lw75 lab=vss}
C {devices/lab_pin.sym} 3420 900 0 1 {name=lw76 lab=vss}
T {Window comparator} 3040 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 1420 0 0 {name=M_rise_diode
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 1390 0 1 {name=lw77 lab=vdd}
C {devices/lab_pin.sym} 3080 1420 0 0 {name=lw78 lab=rise_diode}
C {devices/lab_pin.sym} 3120 1450 0 1 {name=lw79 lab=rise_diode}
C {devices/lab_pin.sym} 3120 1420 0 1 {name=lw80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1420 0 0 {name=M_rise_mirror
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 1390 0 1 {name=lw81 lab=vdd}
C {devices/lab_pin.sym} 3280 1420 0 0 {name=lw82 lab=rise_diode}
C {devices/lab_pin.sym} 3320 1450 0 1 {name=lw83 lab=rise_out}
C {devices/lab_pin.sym} 3320 1420 0 1 {name=lw84 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 1720 0 0 {name=M_rise_trip
W=4
L=2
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
C {devices/lab_pin.sym} 3120 1690 0 1 {name=lw85 lab=rise_diode}
C {devices/lab_pin.sym} 3080 1720 0 0 {name=lw86 lab=trip}
C {devices/lab_pin.sym} 3120 1750 0 1 {name=lw87 lab=rise_tail}
C {devices/lab_pin.sym} 3120 1720 0 1 {name=lw88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 1720 0 0 {name=M_rise_reference_0
W=4
L=2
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
C {devices/lab_pin.sym} 3320 1690 0 1 {name=lw89 lab=rise_out}
C {devices/lab_pin.sym} 3280 1720 0 0 {name=lw90 lab=reference}
C {devices/lab_pin.sym} 3320 1750 0 1 {name=lw91 lab=rise_tail}
C {devices/lab_pin.sym} 3320 1720 0 1 {name=lw92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 1720 0 0 {name=M_rise_reference_1
W=4
L=2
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
C {devices/lab_pin.sym} 3420 1690 0 1 {name=lw93 lab=rise_out}
C {devices/lab_pin.sym} 3380 1720 0 0 {name=lw94 lab=reference}
C {devices/lab_pin.sym} 3420 1750 0 1 {name=lw95 lab=rise_tail}
C {devices/lab_pin.sym} 3420 1720 0 1 {name=lw96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 2000 0 0 {name=M_rise_tail
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 1970 0 1 {name=lw97 lab=rise_tail}
C {devices/lab_pin.sym} 3180 2000 0 0 {name=lw98 lab=nbias}
C {devices/lab_pin.sym} 3220 2030 0 1 {name=lw99 lab=vss}
C {devices/lab_pin.sym} 3220 2000 0 1 {name=lw100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 1420 0 0 {name=M_fall_diode
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 1390 0 1 {name=lw101 lab=vdd}
C {devices/lab_pin.sym} 3780 1420 0 0 {name=lw102 lab=fall_diode}
C {devices/lab_pin.sym} 3820 1450 0 1 {name=lw103 lab=fall_diode}
C {devices/lab_pin.sym} 3820 1420 0 1 {name=lw104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1420 0 0 {name=M_fall_mirror
W=4
L=8
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 1390 0 1 {name=lw105 lab=vdd}
C {devices/lab_pin.sym} 3980 1420 0 0 {name=lw106 lab=fall_diode}
C {devices/lab_pin.sym} 4020 1450 0 1 {name=lw107 lab=fall_out}
C {devices/lab_pin.sym} 4020 1420 0 1 {name=lw108 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 1720 0 0 {name=M_fall_reference
W=4
L=2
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
C {devices/lab_pin.sym} 3820 1690 0 1 {name=lw109 lab=fall_diode}
C {devices/lab_pin.sym} 3780 1720 0 0 {name=lw110 lab=reference}
C {devices/lab_pin.sym} 3820 1750 0 1 {name=lw111 lab=fall_tail}
C {devices/lab_pin.sym} 3820 1720 0 1 {name=lw112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1720 0 0 {name=M_fall_trip_0
W=4
L=2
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
C {devices/lab_pin.sym} 4020 1690 0 1 {name=lw113 lab=fall_out}
C {devices/lab_pin.sym} 3980 1720 0 0 {name=lw114 lab=trip}
C {devices/lab_pin.sym} 4020 1750 0 1 {name=lw115 lab=fall_tail}
C {devices/lab_pin.sym} 4020 1720 0 1 {name=lw116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4100 1720 0 0 {name=M_fall_trip_1
W=4
L=2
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
C {devices/lab_pin.sym} 4120 1690 0 1 {name=lw117 lab=fall_out}
C {devices/lab_pin.sym} 4080 1720 0 0 {name=lw118 lab=trip}
C {devices/lab_pin.sym} 4120 1750 0 1 {name=lw119 lab=fall_tail}
C {devices/lab_pin.sym} 4120 1720 0 1 {name=lw120 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 2000 0 0 {name=M_fall_tail
W=0.42
L=20
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 1970 0 1 {name=lw121 lab=fall_tail}
C {devices/lab_pin.sym} 3880 2000 0 0 {name=lw122 lab=nbias}
C {devices/lab_pin.sym} 3920 2030 0 1 {name=lw123 lab=vss}
C {devices/lab_pin.sym} 3920 2000 0 1 {name=lw124 lab=vss}
T {Parting detect} 4540 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1420 0 0 {name=M_agree_p_rise
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 1390 0 1 {name=lw125 lab=vdd}
C {devices/lab_pin.sym} 4580 1420 0 0 {name=lw126 lab=rise_out}
C {devices/lab_pin.sym} 4620 1450 0 1 {name=lw127 lab=agree_mid}
C {devices/lab_pin.sym} 4620 1420 0 1 {name=lw128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1570 0 0 {name=M_agree_p_fall
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 1540 0 1 {name=lw129 lab=agree_mid}
C {devices/lab_pin.sym} 4580 1570 0 0 {name=lw130 lab=fall_out}
C {devices/lab_pin.sym} 4620 1600 0 1 {name=lw131 lab=agree}
C {devices/lab_pin.sym} 4620 1570 0 1 {name=lw132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1770 0 0 {name=M_agree_n_rise
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4620 1740 0 1 {name=lw133 lab=agree}
C {devices/lab_pin.sym} 4580 1770 0 0 {name=lw134 lab=rise_out}
C {devices/lab_pin.sym} 4620 1800 0 1 {name=lw135 lab=vss}
C {devices/lab_pin.sym} 4620 1770 0 1 {name=lw136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1770 0 0 {name=M_agree_n_fall
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4720 1740 0 1 {name=lw137 lab=agree}
C {devices/lab_pin.sym} 4680 1770 0 0 {name=lw138 lab=fall_out}
C {devices/lab_pin.sym} 4720 1800 0 1 {name=lw139 lab=vss}
C {devices/lab_pin.sym} 4720 1770 0 1 {name=lw140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1420 0 0 {name=M_parted_p
W=0.84
L=0.5
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 1390 0 1 {name=lw141 lab=vdd}
C {devices/lab_pin.sym} 4880 1420 0 0 {name=lw142 lab=agree}
C {devices/lab_pin.sym} 4920 1450 0 1 {name=lw143 lab=parted}
C {devices/lab_pin.sym} 4920 1420 0 1 {name=lw144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1770 0 0 {name=M_parted_n
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 1740 0 1 {name=lw145 lab=parted}
C {devices/lab_pin.sym} 4880 1770 0 0 {name=lw146 lab=agree}
C {devices/lab_pin.sym} 4920 1800 0 1 {name=lw147 lab=vss}
C {devices/lab_pin.sym} 4920 1770 0 1 {name=lw148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 1770 0 0 {name=M_timer_parted
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 1740 0 1 {name=lw149 lab=timer}
C {devices/lab_pin.sym} 5080 1770 0 0 {name=lw150 lab=parted}
C {devices/lab_pin.sym} 5120 1800 0 1 {name=lw151 lab=vss}
C {devices/lab_pin.sym} 5120 1770 0 1 {name=lw152 lab=vss}
T {Two units in series with their gates on filter_gate. Vds
is near zero and Vsg is the replica's, so the pair acts as
about 1.6 Gohm at tt and stays bounded at every corner.
Wells on trip, never on reference, so no well leaks into it} 3040 700 0 0 0.25 0.25 {}
T {Sixteen units of the filter's width, so both sit in one width
bin and their current ratio holds over process. The corner then
follows the sink current. L = 2 keeps Vsg low enough at slow to
leave the sink 0.13 V} 3400 700 0 0 0.25 0.25 {}
T {Long copy of an nbias unit, about 8 nA
(4.8 nA at slow, 13 nA at fast). Sets the corner} 3420 960 0 0 0.25 0.25 {}
T {rise fires when trip is above reference by more than the
threshold, fall when it is below. One input unit against two
gives n Ut ln 2, about 19 mV at every corner. W = 4, L = 2
inputs and W = 4, L = 8 loads hold the mismatch near 2.5 mV
sigma, so the threshold never nears the resting difference} 3040 2080 0 0 0.25 0.25 {}
T {Tails are long copies of an nbias unit, about 8 nA each} 3040 2240 0 0 0.25 0.25 {}
T {agree is high while both outputs are low. The outputs rest
near their tails (0.2 V), which standard-Vt gates read as
low at every corner. The NOR and the parted inverter are
sized as the timer's inverters: standard Vt at L=0.5 for
leakage at fast, PMOS twice the NMOS width, and the least
width, since each drives one small gate} 4540 1900 0 0 0.25 0.25 {}
T {Empties C_timer while trip and reference are
apart, so the bypass closes until they agree and
the timer then runs its full 1 to 2 ms. Sized as
M_timer_reset: off, L=1 leaks 6 pA at ff, 70 C,
1.4 V, far under the 1 nA that fills C_timer; on,
it draws 12 uA at ss, 0 C, so 2 pF empties in
about 0.2 us} 4960 1560 0 0 0.25 0.25 {}
