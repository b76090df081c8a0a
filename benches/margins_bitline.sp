FIRCA headroom margins of the bitline path at one and sixteen rows
.include ../cells/firca_col.spice
.include write_rows.inc

* Hold the pins of the analog column as the controller holds them in each mode: conversion
* (keeper on, RWLs on, mirror output into DUMP) or TEST (keeper off, output to ATEST).
.subckt column_case VDD rows=1 test=0

* feed bias current, threshold and test pad through their source impedances
ibias vdd ibias 100n
rbias vdd ibias 1g
vvth vths 0 0.6
rvth vths vth 1k
cvth vth 0 2p
vatest atests 0 0.9
ratest atests atest 1k
catest atest 0 2p

* drive the activations of the first rows through 1 kOhm
vhigh high 0 {vdd}
vlow low 0 0
va0 a0s 0 {(rows > 0) ? vdd : 0}
va1 a1s 0 {(rows > 1) ? vdd : 0}
va2 a2s 0 {(rows > 2) ? vdd : 0}
va3 a3s 0 {(rows > 3) ? vdd : 0}
va4 a4s 0 {(rows > 4) ? vdd : 0}
va5 a5s 0 {(rows > 5) ? vdd : 0}
va6 a6s 0 {(rows > 6) ? vdd : 0}
va7 a7s 0 {(rows > 7) ? vdd : 0}
va8 a8s 0 {(rows > 8) ? vdd : 0}
va9 a9s 0 {(rows > 9) ? vdd : 0}
va10 a10s 0 {(rows > 10) ? vdd : 0}
va11 a11s 0 {(rows > 11) ? vdd : 0}
va12 a12s 0 {(rows > 12) ? vdd : 0}
va13 a13s 0 {(rows > 13) ? vdd : 0}
va14 a14s 0 {(rows > 14) ? vdd : 0}
va15 a15s 0 {(rows > 15) ? vdd : 0}
ra0 a0s a0 1k
ra1 a1s a1 1k
ra2 a2s a2 1k
ra3 a3s a3 1k
ra4 a4s a4 1k
ra5 a5s a5 1k
ra6 a6s a6 1k
ra7 a7s a7 1k
ra8 a8s a8 1k
ra9 a9s a9 1k
ra10 a10s a10 1k
ra11 a11s a11 1k
ra12 a12s a12 1k
ra13 a13s a13 1k
ra14 a14s a14 1k
ra15 a15s a15 1k

* drive the controller outputs of the mode through 1 kOhm
vkeep keeps 0 {test ? 0 : vdd}
vdump dumps 0 {test ? 0 : vdd}
vtest tests 0 {test ? vdd : 0}
rpd low pd 1k
ren high en_rwl 1k
rkeep keeps keep 1k
rboost low boost 1k
rhold high hold 1k
rint low s_int 1k
rdump dumps s_dump 1k
rtest tests s_test 1k
rrv tests s_rv 1k
rstrobe low strobe 1k
ccomp comp 0 10f

xana vdd 0 ibias vth atest a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wd we pd en_rwl keep boost hold s_int s_dump s_test s_rv strobe comp
+ rbl rbl vwlh vwlh firca_analog

* write a 1 into every row
xwrite wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wd we vdd 0 write_rows
.ends column_case

* set the supply
vvdd vdd 0 {vdd}

* run the four cases
xconv1 vdd column_case rows=1 test=0
xconv16 vdd column_case rows=16 test=0
xtest1 vdd column_case rows=1 test=1
xtest16 vdd column_case rows=16 test=1

* Write raw operating-point values only, one row per case. meas/margins.py reads them from the run
* folder. Row 0 is active in every case, and MCO is the mirror's output cascode (drain MO). The
* device values need the schematic netlists, so this testbench runs only with --schematic.
.control
set wr_singlescale
set wr_vecnames

* ngspice solves each operating point afresh, which would leave the bitcells between states, so
* every analysis starts from the end of the optran transient in which write_rows.inc writes them.
echo "margins_bitline: operating point of the four cases"
option method=gear
optran 0 0 0 50n 40u 0
op

* gather each case into one row
let case = vector(4)
let rows = vector(4)
let test = vector(4)
let rbl = vector(4)
let rd_vds = vector(4)
let rd_vdsat = vector(4)
let m1_vds = vector(4)
let m1_vdsat = vector(4)
let mo_vds = vector(4)
let mo_vdsat = vector(4)

let rows[0] = 1
let test[0] = 0
let rbl[0] = v(xconv1.rbl)
let rd_vds[0] = @m.xconv1.xana.xcore.xcell0.xm_rd.msky130_fd_pr__nfet_01v8[vds]
let rd_vdsat[0] = @m.xconv1.xana.xcore.xcell0.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
let m1_vds[0] = @m.xconv1.xana.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let m1_vdsat[0] = @m.xconv1.xana.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mo_vds[0] = @m.xconv1.xana.xmirror.xmco.msky130_fd_pr__pfet_01v8_lvt[vds]
let mo_vdsat[0] = @m.xconv1.xana.xmirror.xmco.msky130_fd_pr__pfet_01v8_lvt[vdsat]

let rows[1] = 16
let test[1] = 0
let rbl[1] = v(xconv16.rbl)
let rd_vds[1] = @m.xconv16.xana.xcore.xcell0.xm_rd.msky130_fd_pr__nfet_01v8[vds]
let rd_vdsat[1] = @m.xconv16.xana.xcore.xcell0.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
let m1_vds[1] = @m.xconv16.xana.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let m1_vdsat[1] = @m.xconv16.xana.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mo_vds[1] = @m.xconv16.xana.xmirror.xmco.msky130_fd_pr__pfet_01v8_lvt[vds]
let mo_vdsat[1] = @m.xconv16.xana.xmirror.xmco.msky130_fd_pr__pfet_01v8_lvt[vdsat]

let rows[2] = 1
let test[2] = 1
let rbl[2] = v(xtest1.rbl)
let rd_vds[2] = @m.xtest1.xana.xcore.xcell0.xm_rd.msky130_fd_pr__nfet_01v8[vds]
let rd_vdsat[2] = @m.xtest1.xana.xcore.xcell0.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
let m1_vds[2] = @m.xtest1.xana.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let m1_vdsat[2] = @m.xtest1.xana.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mo_vds[2] = @m.xtest1.xana.xmirror.xmco.msky130_fd_pr__pfet_01v8_lvt[vds]
let mo_vdsat[2] = @m.xtest1.xana.xmirror.xmco.msky130_fd_pr__pfet_01v8_lvt[vdsat]

let rows[3] = 16
let test[3] = 1
let rbl[3] = v(xtest16.rbl)
let rd_vds[3] = @m.xtest16.xana.xcore.xcell0.xm_rd.msky130_fd_pr__nfet_01v8[vds]
let rd_vdsat[3] = @m.xtest16.xana.xcore.xcell0.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
let m1_vds[3] = @m.xtest16.xana.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let m1_vdsat[3] = @m.xtest16.xana.xcore.xclamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mo_vds[3] = @m.xtest16.xana.xmirror.xmco.msky130_fd_pr__pfet_01v8_lvt[vds]
let mo_vdsat[3] = @m.xtest16.xana.xmirror.xmco.msky130_fd_pr__pfet_01v8_lvt[vdsat]

setscale case
wrdata cases.txt rows test rbl rd_vds rd_vdsat m1_vds m1_vdsat mo_vds mo_vdsat
.endc
.end
