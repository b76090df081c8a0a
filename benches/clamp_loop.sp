FIRCA clamp loop gain at one and sixteen rows
.include ../cells/firca_col.spice
.include write_rows.inc

* Hold the pins of the analog column as the controller holds them in a conversion, with the
* keeper on or off. RBL and SNS come out separately, so the bench can break the clamp loop there.
.subckt loop_case VDD RBL SNS rows=1 keeper=0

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

* drive the controller outputs of a conversion through 1 kOhm
vkeep keeps 0 {keeper ? vdd : 0}
rpd low pd 1k
ren high en_rwl 1k
rkeep keeps keep 1k
rboost low boost 1k
rhold high hold 1k
rint low s_int 1k
rdump high s_dump 1k
rtest low s_test 1k
rrv low s_rv 1k
rstrobe low strobe 1k
ccomp comp 0 10f

xana vdd 0 ibias vth atest a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wd we pd en_rwl keep boost hold s_int s_dump s_test s_rv strobe comp
+ rbl sns vwlh vwlh firca_analog

* write a 1 into every row
xwrite wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wd we vdd 0 write_rows
.ends loop_case

* set the supply
vvdd vdd 0 {vdd}

* run the four cases, one and sixteen rows with the keeper off and on
xdp1off vdd rbl_1off sns_1off loop_case rows=1 keeper=0
xdp1on vdd rbl_1on sns_1on loop_case rows=1 keeper=1
xdp16off vdd rbl_16off sns_16off loop_case rows=16 keeper=0
xdp16on vdd rbl_16on sns_16on loop_case rows=16 keeper=1

* Probe by Tian's method: a series voltage from RBL to the gate of M3, then a shunt current
* into RBL. Both runs keep the loop closed at DC and every load in place.
vprobe_1off rbl_1off sns_1off dc 0 ac 1
vprobe_1on rbl_1on sns_1on dc 0 ac 1
vprobe_16off rbl_16off sns_16off dc 0 ac 1
vprobe_16on rbl_16on sns_16on dc 0 ac 1
iprobe_1off 0 rbl_1off dc 0 ac 0
iprobe_1on 0 rbl_1on dc 0 ac 0
iprobe_16off 0 rbl_16off dc 0 ac 0
iprobe_16on 0 rbl_16on dc 0 ac 0

* Write raw AC results only. meas/clamp_loop.py reads them from the run folder.
.control
set wr_singlescale
set wr_vecnames
save v(rbl_1off) v(rbl_1on) v(rbl_16off) v(rbl_16on)
+ i(vprobe_1off) i(vprobe_1on) i(vprobe_16off) i(vprobe_16on)

* ngspice solves each operating point afresh, which would leave the bitcells between states, so
* every analysis starts from the end of the optran transient in which write_rows.inc writes them.
option method=gear
optran 0 0 0 50n 40u 0

echo "clamp_loop: voltage injection"
ac dec 40 1k 1g

echo "clamp_loop: current injection"
alter vprobe_1off ac = 0
alter vprobe_1on ac = 0
alter vprobe_16off ac = 0
alter vprobe_16on ac = 0
alter iprobe_1off ac = 1
alter iprobe_1on ac = 1
alter iprobe_16off ac = 1
alter iprobe_16on ac = 1
ac dec 40 1k 1g

* write both runs into one table, the voltage run from plot ac1
wrdata loop.txt ac1.v(rbl_1off) ac1.i(vprobe_1off) v(rbl_1off) i(vprobe_1off)
+ ac1.v(rbl_1on) ac1.i(vprobe_1on) v(rbl_1on) i(vprobe_1on)
+ ac1.v(rbl_16off) ac1.i(vprobe_16off) v(rbl_16off) i(vprobe_16off)
+ ac1.v(rbl_16on) ac1.i(vprobe_16on) v(rbl_16on) i(vprobe_16on)
.endc
.end
