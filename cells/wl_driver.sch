v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read wordline driver} -300 -340 0 0 0.4 0.4 {}
C {ipin.sym} -400 -280 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -250 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -220 0 0 {name=p3 lab=RWL}
C {iopin.sym} -400 -190 0 0 {name=p4 lab=VWLH}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p6 lab=VSS}
T {select} -20 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M_P1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=NB}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {minimum, one gate load} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M_P2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 -130 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=VDD}
T {minimum} 240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M_N1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=NB}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=N1}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {minimum} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M_N2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
T {minimum} 40 290 0 0 0.2 0.2 {}
T {pass gate drive and its delayed complement} 480 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M_P3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l17 lab=P}
C {lab_pin.sym} 480 -100 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 520 -130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 520 -100 0 0 {name=l20 lab=VDD}
T {minimum} 540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M_N3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l21 lab=P}
C {lab_pin.sym} 480 100 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 520 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l24 lab=VSS}
T {minimum} 540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M_P4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 780 -100 0 0 {name=l26 lab=P}
C {lab_pin.sym} 820 -130 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 820 -100 0 0 {name=l28 lab=VDD}
T {minimum} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M_N4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 780 100 0 0 {name=l30 lab=P}
C {lab_pin.sym} 820 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l32 lab=VSS}
T {minimum} 840 90 0 0 0.2 0.2 {}
T {RWL switch} 1080 -200 0 0 0.3 0.3 {}
T {The pull-down stack conducts only while NB is high and P is already low, so VWLH never sees a path to VSS on either edge.} 1080 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=M_PASS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 0 {name=l33 lab=VWLH}
C {lab_pin.sym} 1080 -50 0 0 {name=l34 lab=P}
C {lab_pin.sym} 1120 -20 0 0 {name=l35 lab=RWL}
C {lab_pin.sym} 1120 -50 0 0 {name=l36 lab=VSS}
T {minimum, passes 0.75 V with its gate at 1.62 V} 1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M_N5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l37 lab=RWL}
C {lab_pin.sym} 1080 150 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 1120 180 0 0 {name=l39 lab=N2}
C {lab_pin.sym} 1120 150 0 0 {name=l40 lab=VSS}
T {minimum, discharges one RWL in a few ns} 1140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=M_N6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 320 0 0 {name=l41 lab=N2}
C {lab_pin.sym} 1080 350 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1120 380 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 350 0 0 {name=l44 lab=VSS}
T {minimum} 1140 340 0 0 0.2 0.2 {}
