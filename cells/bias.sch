v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines} -300 -340 0 0 0.4 0.4 {}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=VWL}
C {opin.sym} -400 -250 0 0 {name=p2 lab=VBP}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 -190 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=VSS}
T {PMOS line VBP} -20 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M_DIODE L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {the unit: every W=1 L=4 lvt copy at VDD with its gate on VBP carries I_U} 40 -110 0 0 0.2 0.2 {}
T {Read port drawn as in the bitcell, so it sinks I_U at gate VWL} -20 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M_SW L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=X}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {as the cell switch} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M_RD L=12 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=X}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=VWL}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
T {as the cell read device} 40 290 0 0 0.2 0.2 {}
T {power-down} 480 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M_PDP L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 520 -130 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 520 -100 0 0 {name=l16 lab=VDD}
T {L=1 keeps its leakage out of the diode; no current to carry} 540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M_PDN L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l17 lab=VWL}
C {lab_pin.sym} 480 100 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 520 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l20 lab=VSS}
T {L=1 for low leakage, still holds VWL under 10 mV while it takes IBIAS} 540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M_P1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l21 lab=PDB}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 820 -130 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -100 0 0 {name=l24 lab=VDD}
T {L=1, it leaks from VDD for the whole power-down} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M_N1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l25 lab=PDB}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 820 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l28 lab=VSS}
T {L=1, as M_P1} 840 90 0 0 0.2 0.2 {}
