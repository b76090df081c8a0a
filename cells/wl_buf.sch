v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline level buffer} -300 -540 0 0 0.4 0.4 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=VWL}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=FB}
C {opin.sym} -400 -420 0 0 {name=p3 lab=VWLH}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=BOOST}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=PD}
C {ipin.sym} -400 -330 0 0 {name=p6 lab=VBP}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=VSS}
T {tail, four units from VBP} -20 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M_TAIL1 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {unit, 100 nA} 40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -400 0 0 {name=M_TAIL2 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -370 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 230 -400 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 270 -430 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 270 -400 0 0 {name=l8 lab=VDD}
T {unit} 290 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=M_TAIL3 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 480 -400 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 520 -430 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 520 -400 0 0 {name=l12 lab=VDD}
T {unit} 540 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -400 0 0 {name=M_TAIL4 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -370 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 730 -400 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 770 -430 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 770 -400 0 0 {name=l16 lab=VDD}
T {unit} 790 -410 0 0 0.2 0.2 {}
T {input pair} -20 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M_IN1 L=1 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l17 lab=MID}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=VWL}
C {lab_pin.sym} 20 -130 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 -100 0 0 {name=l20 lab=VDD}
T {wide, stays in weak inversion at the boosted current} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=M_IN2 L=1 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l21 lab=VWLH}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=FB}
C {lab_pin.sym} 420 -130 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=VDD}
T {as M_IN1} 440 -110 0 0 0.2 0.2 {}
T {mirror load} -20 60 0 0 0.3 0.3 {}
T {The switched halves keep the current density of the mirror the same with and without BOOST, so the output offset does not step when BOOST falls at the start of INT.} -20 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M_L1 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=MID}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=MID}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {short, keeps the mirror pole far above the loop bandwidth} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M_L2 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=VWLH}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=MID}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=VSS}
T {as M_L1} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M_L1X L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l33 lab=M1X}
C {lab_pin.sym} -20 450 0 0 {name=l34 lab=MID}
C {lab_pin.sym} 20 480 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 450 0 0 {name=l36 lab=VSS}
T {twice M_L1 for the eight boost units} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M_L2X L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l37 lab=M2X}
C {lab_pin.sym} 380 450 0 0 {name=l38 lab=MID}
C {lab_pin.sym} 420 480 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 450 0 0 {name=l40 lab=VSS}
T {as M_L1X} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 330 0 0 {name=M_S1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 300 0 0 {name=l41 lab=MID}
C {lab_pin.sym} -20 330 0 0 {name=l42 lab=BOOST}
C {lab_pin.sym} 20 360 0 0 {name=l43 lab=M1X}
C {lab_pin.sym} 20 330 0 0 {name=l44 lab=VSS}
T {minimum switch} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 330 0 0 {name=M_S2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 300 0 0 {name=l45 lab=VWLH}
C {lab_pin.sym} 380 330 0 0 {name=l46 lab=BOOST}
C {lab_pin.sym} 420 360 0 0 {name=l47 lab=M2X}
C {lab_pin.sym} 420 330 0 0 {name=l48 lab=VSS}
T {minimum switch, small charge injection into VWLH} 440 320 0 0 0.2 0.2 {}
T {boost bias line} 900 -500 0 0 0.3 0.3 {}
T {LP is a private copy of VBP. Switching the boost units disturbs only this line, never the VBP that the clamp and mirror share.} 900 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=M_LDIODE L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l49 lab=LP}
C {lab_pin.sym} 980 -400 0 0 {name=l50 lab=LP}
C {lab_pin.sym} 1020 -430 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1020 -400 0 0 {name=l52 lab=VDD}
T {unit diode} 1040 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=M_LSW L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l53 lab=LP}
C {lab_pin.sym} 980 -250 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1020 -220 0 0 {name=l55 lab=LX}
C {lab_pin.sym} 1020 -250 0 0 {name=l56 lab=VSS}
T {read port switch, as in the bitcell} 1040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M_LRD L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l57 lab=LX}
C {lab_pin.sym} 980 -100 0 0 {name=l58 lab=VWL}
C {lab_pin.sym} 1020 -70 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l60 lab=VSS}
T {read device, sinks I_U at gate VWL} 1040 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M_LOFF L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 0 {name=l61 lab=LP}
C {lab_pin.sym} 1280 -400 0 0 {name=l62 lab=PDB}
C {lab_pin.sym} 1320 -430 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1320 -400 0 0 {name=l64 lab=VDD}
T {L=1 for low leakage into the diode} 1340 -410 0 0 0.2 0.2 {}
T {boost units} 1500 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=M_BOOST1 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l65 lab=BD}
C {lab_pin.sym} 1580 -400 0 0 {name=l66 lab=LP}
C {lab_pin.sym} 1620 -430 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 -400 0 0 {name=l68 lab=VDD}
T {unit; eight give 0.8 uA more tail during PRE} 1640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -400 0 0 {name=M_BOOST2 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 -370 0 0 {name=l69 lab=BD}
C {lab_pin.sym} 1830 -400 0 0 {name=l70 lab=LP}
C {lab_pin.sym} 1870 -430 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1870 -400 0 0 {name=l72 lab=VDD}
T {unit} 1890 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -400 0 0 {name=M_BOOST3 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 0 {name=l73 lab=BD}
C {lab_pin.sym} 2080 -400 0 0 {name=l74 lab=LP}
C {lab_pin.sym} 2120 -430 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2120 -400 0 0 {name=l76 lab=VDD}
T {unit} 2140 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 -400 0 0 {name=M_BOOST4 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 -370 0 0 {name=l77 lab=BD}
C {lab_pin.sym} 2330 -400 0 0 {name=l78 lab=LP}
C {lab_pin.sym} 2370 -430 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2370 -400 0 0 {name=l80 lab=VDD}
T {unit} 2390 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=M_BOOST5 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l81 lab=BD}
C {lab_pin.sym} 1580 -200 0 0 {name=l82 lab=LP}
C {lab_pin.sym} 1620 -230 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1620 -200 0 0 {name=l84 lab=VDD}
T {unit} 1640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -200 0 0 {name=M_BOOST6 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 -170 0 0 {name=l85 lab=BD}
C {lab_pin.sym} 1830 -200 0 0 {name=l86 lab=LP}
C {lab_pin.sym} 1870 -230 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1870 -200 0 0 {name=l88 lab=VDD}
T {unit} 1890 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -200 0 0 {name=M_BOOST7 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -170 0 0 {name=l89 lab=BD}
C {lab_pin.sym} 2080 -200 0 0 {name=l90 lab=LP}
C {lab_pin.sym} 2120 -230 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 2120 -200 0 0 {name=l92 lab=VDD}
T {unit} 2140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 -200 0 0 {name=M_BOOST8 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 -170 0 0 {name=l93 lab=BD}
C {lab_pin.sym} 2330 -200 0 0 {name=l94 lab=LP}
C {lab_pin.sym} 2370 -230 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2370 -200 0 0 {name=l96 lab=VDD}
T {unit} 2390 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 50 0 0 {name=M_BSW L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 80 0 0 {name=l97 lab=TAIL}
C {lab_pin.sym} 1580 50 0 0 {name=l98 lab=BOOSTB}
C {lab_pin.sym} 1620 20 0 0 {name=l99 lab=BD}
C {lab_pin.sym} 1620 50 0 0 {name=l100 lab=VDD}
T {carries 0.8 uA with a few mV drop} 1640 40 0 0 0.2 0.2 {}
T {control inverters} 2700 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=M_BP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 0 {name=l101 lab=BOOSTB}
C {lab_pin.sym} 2780 -400 0 0 {name=l102 lab=BOOST}
C {lab_pin.sym} 2820 -430 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2820 -400 0 0 {name=l104 lab=VDD}
T {minimum} 2840 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -250 0 0 {name=M_BN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 0 {name=l105 lab=BOOSTB}
C {lab_pin.sym} 2780 -250 0 0 {name=l106 lab=BOOST}
C {lab_pin.sym} 2820 -220 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2820 -250 0 0 {name=l108 lab=VSS}
T {minimum} 2840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=M_PP L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -370 0 0 {name=l109 lab=PDB}
C {lab_pin.sym} 3080 -400 0 0 {name=l110 lab=PD}
C {lab_pin.sym} 3120 -430 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 3120 -400 0 0 {name=l112 lab=VDD}
T {L=1, it leaks from VDD for the whole power-down} 3140 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -250 0 0 {name=M_PN L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -280 0 0 {name=l113 lab=PDB}
C {lab_pin.sym} 3080 -250 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 3120 -220 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 3120 -250 0 0 {name=l116 lab=VSS}
T {L=1, as M_PP} 3140 -260 0 0 0.2 0.2 {}
T {power-down} 2700 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M_OFF L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l117 lab=VWLH}
C {lab_pin.sym} 2780 0 0 0 {name=l118 lab=PD}
C {lab_pin.sym} 2820 30 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l120 lab=VSS}
T {L=1 for low leakage from VWLH when off} 2840 -10 0 0 0.2 0.2 {}
