v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter-based error amplifier with Nauta load, all on vinv} -300 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -80 0 0 {name=p3 lab=vinv}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=x}
C {devices/ipin.sym} -300 0 0 0 {name=p5 lab=y}
C {devices/opin.sym} -300 40 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -300 80 0 0 {name=p7 lab=outn}
T {vdd only passes through: every well here sits on vinv} -300 110 0 0 0.2 0.2 {}

T {Inv1, x input} -20 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 20 30 2 0 {name=l4 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN1 L=1 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 170 2 0 {name=l6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 200 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 230 2 0 {name=l8 sig_type=std_logic lab=vss}
T {unit inverter: 3 um2 NMOS and
6 um2 PMOS at L = 1 for flicker,
about 1.3 uA; inv_bias copies it} -60 260 0 0 0.2 0.2 {}

T {Inv2, y input} 180 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP2 L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l10 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 220 0 2 0 {name=l11 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 220 30 2 0 {name=l12 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MN2 L=1 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 170 2 0 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 200 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 230 2 0 {name=l16 sig_type=std_logic lab=vss}
T {same unit as Inv1; beta
follows their gm ratio} 160 260 0 0 0.2 0.2 {}

T {Inv4, diode load} 380 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP4 L=1 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l18 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 420 0 2 0 {name=l19 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 420 30 2 0 {name=l20 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MN4 L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 170 2 0 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 200 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 230 2 0 {name=l24 sig_type=std_logic lab=vss}
T {two units: with Inv3 at 0.8
this holds the common-mode
gain near 0.27} 360 260 0 0 0.2 0.2 {}

T {Inv5, diode load} 580 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP5 L=1 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l26 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 620 0 2 0 {name=l27 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 620 30 2 0 {name=l28 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MN5 L=1 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 170 2 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 200 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 230 2 0 {name=l32 sig_type=std_logic lab=vss}
T {mirror of Inv4} 560 260 0 0 0.2 0.2 {}

T {Inv3, cross-coupled} 780 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP3 L=1 W=9.6 nf=1 mult=1 ad=2.784 pd=19.78 as=2.784 ps=19.78 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l34 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 820 0 2 0 {name=l35 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 820 30 2 0 {name=l36 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MN3 L=1 W=4.8 nf=1 mult=1 ad=1.392 pd=10.18 as=1.392 ps=10.18 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 170 2 0 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 200 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 230 2 0 {name=l40 sig_type=std_logic lab=vss}
T {0.8 of Inv4: the differential
load stays at 0.2 gm, above
4 sigma of mismatch, so it
never latches} 760 260 0 0 0.2 0.2 {}

T {Inv6, cross-coupled} 980 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP6 L=1 W=9.6 nf=1 mult=1 ad=2.784 pd=19.78 as=2.784 ps=19.78 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l42 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l43 sig_type=std_logic lab=vinv}
C {devices/lab_pin.sym} 1020 30 2 0 {name=l44 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MN6 L=1 W=4.8 nf=1 mult=1 ad=1.392 pd=10.18 as=1.392 ps=10.18 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 170 2 0 {name=l46 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 230 2 0 {name=l48 sig_type=std_logic lab=vss}
T {mirror of Inv3} 960 260 0 0 0.2 0.2 {}
