v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {X stage: PMOS gain stage, split inverter on vinv, class-AB X pair} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vinv}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=nbias}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=x}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=gp}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=gn}
T {vinv feeds only the split inverter's PMOS and its well} -400 180 0 0 0.2 0.2 {}
T {tail bias} -20 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB1 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 2 0 {name=l4 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPB2 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 30 2 0 {name=l8 sig_type=std_logic lab=pb}
T {PMOS diode, 0.25 uA a unit;
L = 2 keeps the tail's drop
near 0.1 V at slow} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MPTA1 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 -330 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -300 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l12 sig_type=std_logic lab=sa}
T {stage A tail, 2 units} 380 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MPTA2 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -330 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -300 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -270 2 0 {name=l16 sig_type=std_logic lab=sa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNB1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 570 2 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 600 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 630 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MNB2 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l21 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 570 2 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 600 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 630 2 0 {name=l24 sig_type=std_logic lab=vss}
T {two nbias units, the bias
block's own size (0.5 uA)} 180 650 0 0 0.2 0.2 {}
T {stage A} 380 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MPA1_1 L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 270 2 0 {name=l26 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 420 300 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 330 2 0 {name=l28 sig_type=std_logic lab=ma}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MPA1_2 L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l29 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 270 2 0 {name=l30 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 620 300 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 330 2 0 {name=l32 sig_type=std_logic lab=ma}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MPA2_1 L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 270 2 0 {name=l34 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 820 300 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 330 2 0 {name=l36 sig_type=std_logic lab=v1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MPA2_2 L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l37 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1020 270 2 0 {name=l38 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1020 300 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 330 2 0 {name=l40 sig_type=std_logic lab=v1}
T {PMOS pair for inputs near 0.5 V, each side two units
of 6/1 for the common centroid. W = 12 a side lowers
Vsg so the tail keeps its headroom with Y at
vcm - 0.25 V at slow, where W = 4 left none} 380 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MNA1_1 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l41 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 420 570 2 0 {name=l42 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 420 600 2 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 630 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MNA1_2 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 600 0 0 {name=l45 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 620 570 2 0 {name=l46 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 620 600 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 630 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MNA2_1 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l49 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 820 570 2 0 {name=l50 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 820 600 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 630 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MNA2_2 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 600 0 0 {name=l53 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 1020 570 2 0 {name=l54 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1020 600 2 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 630 2 0 {name=l56 sig_type=std_logic lab=vss}
T {mirror load, two units of 1/4 a side, L = 4
for output resistance at v1 (the gain node)} 380 650 0 0 0.2 0.2 {}
T {compensation} 380 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R1 W=1.41 L=70.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 2 0 {name=l57 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 400 930 2 0 {name=l58 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 380 900 0 0 {name=l59 sig_type=std_logic lab=vss}
T {16 kohm against the 34 pF of C1 and C2: a lead zero near
0.28 MHz for the margin with Y at vcm + 0.25 V, where the
EA's gain is highest} 440 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=C1 W=92.0 L=92.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1070 2 0 {name=l60 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 400 1130 2 0 {name=l61 sig_type=std_logic lab=vss}
T {dominant pole at v1 with C2, 17 pF each;
less cost margin at tt and fast} 440 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=C2 W=92.0 L=92.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1270 2 0 {name=l62 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 400 1330 2 0 {name=l63 sig_type=std_logic lab=vinv}
T {the other half to vinv: v1 then moves half as much as vinv,
so MBN and MBP see equal and opposite drive and the EA's
ripple on vinv cancels at X instead of bypassing stage A} 440 1280 0 0 0.2 0.2 {}
T {stage B} 1180 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MBP L=4 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l64 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l65 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l66 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l67 sig_type=std_logic lab=gn}
T {PMOS half at twice MBN's width, the EA's own
P to N ratio, so both halves trip together} 1180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MBN L=4 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l68 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l69 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l71 sig_type=std_logic lab=vss}
T {an inverter on vinv split at its drains: at its
trip point it carries about 0.5 uA at tt, and
either side grows without limit off it (class AB)} 1180 650 0 0 0.2 0.2 {}
T {gp diode, six X-pair units} 1380 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=MPDP1 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l72 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1420 270 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 300 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 330 2 0 {name=l75 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MNDN1 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l76 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l77 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l79 sig_type=std_logic lab=vss}
T {3 x MPX: sets the X pair at a third
of stage B's current} 1380 350 0 0 0.2 0.2 {}
T {3 x MNX} 1380 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MPDP2 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l80 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l83 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MNDN2 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l84 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l85 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MPDP3 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l88 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1820 270 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 300 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 330 2 0 {name=l91 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MNDN3 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l92 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1820 570 2 0 {name=l93 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1820 600 2 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 630 2 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MPDP4 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l96 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l99 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MNDN4 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l100 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l101 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 300 0 0 {name=MPDP5 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l104 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2220 270 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 300 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 330 2 0 {name=l107 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=MNDN5 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l108 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2220 570 2 0 {name=l109 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2220 600 2 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 630 2 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MPDP6 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l112 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2420 270 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 300 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 330 2 0 {name=l115 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=MNDN6 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l116 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2420 570 2 0 {name=l117 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2420 600 2 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 630 2 0 {name=l119 sig_type=std_logic lab=vss}
T {X pair} 2580 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 300 0 0 {name=MPX1 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l120 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2620 270 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 300 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 330 2 0 {name=l123 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 600 0 0 {name=MNX1 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l124 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2620 570 2 0 {name=l125 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2620 600 2 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 630 2 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MPX2 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l128 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 300 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 330 2 0 {name=l131 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 600 0 0 {name=MNX2 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l132 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2820 570 2 0 {name=l133 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2820 600 2 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 630 2 0 {name=l135 sig_type=std_logic lab=vss}
T {100 um2 at L = 5 in two units of 10/5, the unit
of every device that reaches Z; 0.13 to 0.24 uA quiescent
over the corners} 2580 650 0 0 0.2 0.2 {}
