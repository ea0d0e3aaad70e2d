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
T {Replica inverter} -160 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M_replica_p
W=6
L=1
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.048
nrs=0.048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vinv}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=trip}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=trip}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vinv}
T {Same as the EA's input PMOS} 60 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M_replica_n
W=3
L=1
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.097
nrs=0.097
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=trip}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=trip}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {Same sizes as the error amplifier's input inverter,
body of the PMOS at its source, so trip is
the EA's trip point and the replica current
(2 uA at tt) is the current of each EA inverter} -250 60 0 0 0.25 0.25 {}
T {Replica current sense} 300 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M_sense
W=0.5
L=1
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=sense}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=trip}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {Copies about a fifth of the replica current.
The narrow channel makes it stronger than
W/6, which M_sense_mirror takes up} 200 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M_sense_diode
W=4
L=4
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l14 lab=sense}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l15 lab=sense}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=vdd}
T {Diode of the 2.3/4 sense mirror} 200 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M_sense_mirror
W=2.3
L=4
nf=1
mult=1
ad=0.667
pd=5.18
as=0.667
ps=5.18
nrd=0.126
nrs=0.126
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l18 lab=pass_gate}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l19 lab=sense}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l20 lab=vdd}
T {Ratio 2.3/4 sets the replica current
to 8 IB (2 uA at tt) when it balances
M_reference. L=4 on both for gain at pass_gate} 520 -440 0 0 0.25 0.25 {}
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
T {Carries the EA, the replica and the vcm
output stage, about 16 uA at tt. W/L=20 keeps the
dropout near 10 mV at slow, where pass_gate
sits at vss and vinv follows vdd} 1000 -360 0 0 0.25 0.25 {}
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
W=60
L=60
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l31 lab=vinv}
C {devices/lab_pin.sym} 900 30 0 1 {name=l32 lab=vss}
T {About 7.2 pF. Holds vinv above the loop
crossover, where the EA's supply current
moves with the signal} 980 -40 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1520 70 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l36 lab=vss}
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
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l37 lab=load}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l38 lab=vcm}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l40 lab=vss}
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
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l41 lab=drive}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l42 lab=trip}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l44 lab=vss}
T {Weak inversion at 60 nA, which keeps
the tail above 0.1 V with vcm at 0.54 V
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
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l46 lab=load}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l47 lab=load}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l48 lab=vdd}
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
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l50 lab=drive}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l51 lab=load}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l52 lab=vdd}
T {Mirror load from vdd, so drive can sit
at the output inverter's trip point} 1780 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=M_output_p
W=6
L=1
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.048
nrs=0.048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l53 lab=vinv}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l54 lab=vcm}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l55 lab=drive}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l56 lab=vinv}
T {Same as M_replica_p} 2180 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M_output_n
W=3
L=1
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.097
nrs=0.097
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l58 lab=drive}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l60 lab=vss}
T {A second copy of the replica on vinv. With vcm
at the trip point it idles at the replica current
and works class AB, so both devices add gm
(about 70 uS at tt) and either can take the
+/-1 uA pin load} 2180 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -450 0 0 {name=C_miller
W=60
L=60
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1900 -480 0 1 {name=l61 lab=drive}
C {devices/lab_pin.sym} 1900 -420 0 1 {name=l62 lab=vcm}
T {About 7.2 pF, top plate on drive. Sized for
100 pF on vcm, where the output pole is lowest.
Below 60x60 the margin at fast with 100 pF
falls under 60 degrees} 1980 -500 0 0 0.25 0.25 {}
