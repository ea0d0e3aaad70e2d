v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier, 1 uA in each branch at tt} -160 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p_ena lab=ena}
C {devices/opin.sym} -400 -320 0 0 {name=p_nbias lab=nbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M_diode
W=8
L=4
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.036
nrs=0.036
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Four units of the W=2 L=4 sink, so every
unit mirror of nbias carries a quarter
of the branch current (0.25 uA at tt)} -250 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M_ratio
W=32
L=4
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0.009
nrs=0.009
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=ratio_source}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {Four times M_diode at the same L.
The gate-voltage difference of a 1:4
pair at 1 uA sits across R_set} 200 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R_set
W=1.41
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 lab=ratio_source}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {About 46 kohm. L sets IB to 0.25 uA
per unit at tt. The 1.41 um width keeps
the poly CD error under 1 %} 520 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M_top_diode
W=8
L=4
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.036
nrs=0.036
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l15 lab=vdd}
T {32 um2 each, because a mismatch of this 1:1
pair shifts the gate-voltage difference and so IB.
At 0.5 uA per square the diode takes 0.7 V at
slow, which leaves M_ratio in saturation at 1.2 V} 200 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M_top_mirror
W=8
L=4
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.036
nrs=0.036
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l19 lab=vdd}
T {Same as M_top_diode, 1:1} -150 -380 0 0 0.25 0.25 {}
T {Start-up} 900 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M_kick
W=1
L=1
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
C {devices/lab_pin.sym} 920 -330 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l21 lab=kick_drain}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l22 lab=kick}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l23 lab=vdd}
T {Injects current into M_diode while kick
is low and ena is high. Kept small so its gate capacitance
couples little of the vdd ramp onto kick} 800 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M_release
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l25 lab=kick}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l27 lab=vdd}
T {A quarter copy of the core current.
It pulls kick up to vdd once the core
runs and then sits in triode with no
current, so the start-up path draws
only leakage} 1280 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C_hold
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l28 lab=kick}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l29 lab=vss}
T {About 0.2 pF, 40 times the gate and
junction capacitance from kick to vdd,
so kick stays low while vdd ramps and the
core is still off. Charged by M_release
in about 1 us.} 1280 -40 0 0 0.25 0.25 {}
T {kick is not reset by a short dip of vdd: it discharges through the
M_release drain junction only when vdd falls below it} 800 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M_kick_gate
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l900 lab=kick_drain}
C {devices/lab_pin.sym} 880 0 0 0 {name=l901 lab=ena}
C {devices/lab_pin.sym} 920 30 0 1 {name=l902 lab=nbias}
C {devices/lab_pin.sym} 920 0 0 1 {name=l903 lab=vss}
T {Blocks the kick while ena is low. lvt at
W/L = 2 conducts from the bottom of a vdd
ramp and adds little to M_kick's resistance} 800 60 0 0 0.25 0.25 {}
T {Enable} 1700 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M_disable_p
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
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l904 lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l905 lab=ena}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l906 lab=disable}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l907 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M_disable_n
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l908 lab=disable}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l909 lab=ena}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l910 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l911 lab=vss}
T {Switch driver for disable, driving two small
gates. Standard Vt at L=0.5: at the bank's
L=0.15 the off device leaks 7 nA at fast} 1600 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M_rearm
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
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l912 lab=kick}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l913 lab=disable}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l914 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l915 lab=vss}
T {Empties C_hold while ena is low, so the
kick fires again when ena rises. Any size
empties 0.2 pF in under 1 us, and L=1 keeps
its leakage far below what M_release supplies} 1950 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M_hold_nbias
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l916 lab=nbias}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l917 lab=disable}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l918 lab=vss}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l919 lab=vss}
T {Holds nbias, and every sink of the
macro with it, at vss. Standard Vt and
L=2 keep its off leakage under 1e-4 of
the 1 uA branch at fast} 2250 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M_hold_pbias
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
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l920 lab=vdd}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l921 lab=ena}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l922 lab=pbias}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l923 lab=vdd}
T {Holds pbias at vdd, so the top mirror
and M_release stay off while nbias is held.
Standard Vt and L=2 for leakage, as above} 2350 -380 0 0 0.25 0.25 {}
