v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Z mirror: copies of the X pair, crossed into two simple mirrors} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=gn}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=z}

T {PMOS copy into the NMOS mirror} -20 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPC1 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 2 0 {name=l4 sig_type=std_logic lab=dn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPC2 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l41 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 30 2 0 {name=l44 sig_type=std_logic lab=dn}
T {exactly MPX: two units of 10/5} -20 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MNDZ1 L=16 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 270 2 0 {name=l6 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 20 300 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 330 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MNDZ2 L=16 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 300 0 0 {name=l9 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 270 2 0 {name=l10 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 300 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 330 2 0 {name=l12 sig_type=std_logic lab=vss}
T {two units of 4/16, 128 um2 in all
at L = 16 for rzo and for noise
at 0.2 uA} -20 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MNZ1 L=16 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l13 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 420 270 2 0 {name=l14 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 420 300 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 330 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MNZ2 L=16 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l17 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 620 270 2 0 {name=l18 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 620 300 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 330 2 0 {name=l20 sig_type=std_logic lab=vss}
T {the same two units as MNDZ, common-centroid
with them. Equal units leave alpha near 1.04 at tt,
since Z sits at a higher drain voltage than dn} 380 350 0 0 0.2 0.2 {}

T {NMOS copy into the PMOS mirror} 780 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MNCZ1 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l21 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 820 270 2 0 {name=l22 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 820 300 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 330 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MNCZ2 L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l45 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1020 270 2 0 {name=l46 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1020 300 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 330 2 0 {name=l48 sig_type=std_logic lab=vss}
T {exactly MNX: two units of 10/5} 780 350 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPDZ1 L=16 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l25 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 30 2 0 {name=l28 sig_type=std_logic lab=dp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPDZ2 L=16 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l32 sig_type=std_logic lab=dp}
T {as MNDZ} 980 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPZ1 L=16 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l33 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l36 sig_type=std_logic lab=z}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPZ2 L=16 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l37 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l40 sig_type=std_logic lab=z}
T {as MNZ} 1380 50 0 0 0.2 0.2 {}
