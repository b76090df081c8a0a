v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write bitline driver} -300 -340 0 0 0.4 0.4 {}
C {ipin.sym} -400 -280 0 0 {name=p1 lab=WD}
C {ipin.sym} -400 -250 0 0 {name=p2 lab=WE}
C {opin.sym} -400 -220 0 0 {name=p3 lab=WBL}
C {opin.sym} -400 -190 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=VSS}
T {data inverter} -20 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M_P0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=WDB}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=WD}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {minimum, drives two gates} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M_N0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=WDB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=WD}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {minimum, drives two gates} 40 90 0 0 0.2 0.2 {}
T {WBL = NAND(WE, not WD)} 280 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M_P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l9 lab=WBL}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=WE}
C {lab_pin.sym} 320 -130 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDD}
T {restores WBL over 16 cells and wire in a few ns} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M_P2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l13 lab=WBL}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=WDB}
C {lab_pin.sym} 520 -130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 520 -100 0 0 {name=l16 lab=VDD}
T {as M_P1} 540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M_N1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=WBL}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=WE}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=VSS}
T {stack of two holds WBL near 0 V against a cell pull-up} 340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M_N2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=WDB}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=VSS}
T {as M_N1} 340 290 0 0 0.2 0.2 {}
T {WBLB = NAND(WE, WD)} 780 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M_P3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l25 lab=WBLB}
C {lab_pin.sym} 780 -100 0 0 {name=l26 lab=WE}
C {lab_pin.sym} 820 -130 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 820 -100 0 0 {name=l28 lab=VDD}
T {as M_P1} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M_P4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l29 lab=WBLB}
C {lab_pin.sym} 980 -100 0 0 {name=l30 lab=WD}
C {lab_pin.sym} 1020 -130 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=l32 lab=VDD}
T {as M_P1} 1040 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M_N3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l33 lab=WBLB}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=WE}
C {lab_pin.sym} 820 130 0 0 {name=l35 lab=N2}
C {lab_pin.sym} 820 100 0 0 {name=l36 lab=VSS}
T {as M_N1} 840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M_N4 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l37 lab=N2}
C {lab_pin.sym} 780 300 0 0 {name=l38 lab=WD}
C {lab_pin.sym} 820 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=VSS}
T {as M_N1} 840 290 0 0 0.2 0.2 {}
