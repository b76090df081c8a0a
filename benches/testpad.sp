FIRCA test pad current at sixteen rows
.include ../cells/firca_col.spice
.include write_rows.inc

* set the supply and logic levels
vvdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* feed bias current, threshold and test pad through their source impedances
ibias vdd ibias 100n
rbias vdd ibias 1g
vvth vths 0 0.6
rvth vths vth 1k
cvth vth 0 2p
vatest atests 0 0.9
ratest atests atest 1k
catest atest 0 2p

* drive all sixteen activations through 1 kOhm
ra0 high a0 1k
ra1 high a1 1k
ra2 high a2 1k
ra3 high a3 1k
ra4 high a4 1k
ra5 high a5 1k
ra6 high a6 1k
ra7 high a7 1k
ra8 high a8 1k
ra9 high a9 1k
ra10 high a10 1k
ra11 high a11 1k
ra12 high a12 1k
ra13 high a13 1k
ra14 high a14 1k
ra15 high a15 1k

* drive the controller outputs of TEST through 1 kOhm
rpd low pd 1k
ren high en_rwl 1k
rkeep low keep 1k
rboost low boost 1k
rhold high hold 1k
rint low s_int 1k
rdump low s_dump 1k
rtest high s_test 1k
rrv high s_rv 1k
rstrobe low strobe 1k
ccomp comp 0 10f

xana vdd 0 ibias vth atest a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wd we pd en_rwl keep boost hold s_int s_dump s_test s_rv strobe comp
+ rbl rbl vwlh vwlh firca_analog

* write a 1 into every row
xwrite wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wd we vdd 0 write_rows

* Write the raw pad and threshold currents only. meas/testpad.py reads them from the run folder.
.control
set numdgt=10

* ngspice solves each operating point afresh, which would leave the bitcells between states, so
* every analysis starts from the end of the optran transient in which write_rows.inc writes them.
echo "testpad: operating point in TEST with sixteen rows"
option method=gear
optran 0 0 0 50n 40u 0
op
print i(vatest) i(vvth) > currents.txt
.endc
.end
