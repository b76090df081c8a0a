FIRCA full-scale mismatch: column-to-replica ratio and comparator offset at sixteen rows
.include ../cells/firca_col.spice
.include write_rows.inc

.param tclk=500n tedge=5n
.param vbias=0.85 vsweep=8m tsearch=16u tstart=2u

* Phase 0 gives the column current, 1 the replica current and 2 the offset search. Every source
* starts at its level for the phase, because each operating point is the end of a transient.
.param phase=0
.param search={phase == 2}

* supply and levels
vvdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* bias current and test pad behind their source impedances
ibias vdd ibias 100n
rbias vdd ibias 1g
vatest atests 0 {vbias}
ratest atests atest 1k
catest atest 0 2p

* threshold at the bias level for the current ratio, then falling slowly past the parked VINT
vvth vths 0 pwl(0 {search ? 0.6 : vbias} {tstart} {search ? 0.6 : vbias} {tstart+tedge} {search ? 0.6+vsweep : vbias}
+ {tstart+tsearch} {search ? 0.6-vsweep : vbias})
rvth vths vth 1k
cvth vth 0 2p

* all sixteen activations, through 1 kOhm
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

* controller outputs, through 1 kOhm
* The column current leaves through the test pad's transmission gate into the pad source at the bias
* level. Through the reset switch it would not: at ss_cold that nMOS cannot carry seventeen units at
* 0.85 V, so VINT rose to the supply and the mirror output left saturation.
* The search opens HOLD and strobes with VINT parked on C_INT and both its sources on DUMP.
vhold holds 0 pwl(0 {vdd} {tstart-tclk} {vdd} {tstart-tclk+tedge} {search ? 0 : vdd})
vtestsw testsw 0 {phase == 0 ? vdd : 0}
vdump dumps 0 {phase == 0 ? 0 : vdd}
vrv rvs 0 {phase == 1 ? vdd : 0}
vstrobe strobes 0 pulse(0 {vdd} {tstart+tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rpd low pd 1k
ren high en_rwl 1k
rkeep high keep 1k
rboost low boost 1k
rhold holds hold 1k
rint low s_int 1k
rdump dumps s_dump 1k
rtest testsw s_test 1k
rrv rvs s_rv 1k
rstrobe strobes strobe 1k
ccomp comp 0 10f

xana vdd 0 ibias vth atest a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wd we pd en_rwl keep boost hold s_int s_dump s_test s_rv strobe comp
+ rbl rbl vwlh vwlh firca_analog

* write a 1 into every row
xwrite wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wd we vdd 0 write_rows

* KLU solves the same time points as Sparse in less time on this column
.option klu

* Write raw currents and waveforms only. meas/mismatch.py reads them from the run folder.
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(xana.vint) v(vth) v(comp) v(strobe) v(vdd) i(vvth) i(vatest)

* ngspice solves each operating point afresh, which would leave the bitcells between states, so
* every analysis starts from the end of the optran transient in which write_rows.inc writes them.
* A reset drops the optran setting, so it is given again after each. The two currents need
* Gear integration, and the search keeps the trapezoidal rule that it was tuned with.
option method=gear
optran 0 0 0 50n 40u 0

* Take the mirror output into the pad source at the bias level
echo "mismatch: column current into the pad at sixteen rows"
op
let i_column = i(vatest)
print i_column > currents.txt

* Move the mirror output into DUMP and the discharge replica onto VINT
echo "mismatch: discharge replica current from VINT"
alterparam phase=1
reset
option method=gear
optran 0 0 0 50n 40u 0
op
let i_replica = i(vvth)
print i_replica >> currents.txt

* Park VINT at 0.6 V and move VTH past it one strobe at a time
* A time step above 1 ns resolves the decisions near the trip point wrongly.
echo "mismatch: comparator offset search"
alterparam phase=2
reset
option method=trap
optran 0 0 0 50n 40u 0
tran 1n 18u
wrdata search.txt v(xana.vint) v(vth) v(comp) v(strobe) v(vdd)
.endc
.end
