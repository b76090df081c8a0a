* Wordline level buffer testbench
.include ../cells/firca_col.spice
.include write_rows.inc

* Row selection. A0 alone is high for the one-row loop gain and every row for the sixteen-row
* loop gain. The transient starts with all rows low and switches all sixteen on at tpre.
.param firstrow=0 otherrows=0
.param tpre=1u tint=2u tedge=2n

* supply and levels
vvdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* bias current, threshold and test pad behind their source impedances
ibias vdd ibias 100n
rbias vdd ibias 1g
vvth vths 0 0.6
rvth vths vth 1k
cvth vth 0 2p
vatest atests 0 0.9
ratest atests atest 1k
catest atest 0 2p

* activations
va0 a0s 0 pwl(0 {vdd*firstrow} {tpre} {vdd*firstrow} {tpre+tedge} {vdd})
vother others 0 pwl(0 {vdd*otherrows} {tpre} {vdd*otherrows} {tpre+tedge} {vdd})
ra0 a0s a0 1k
ra1 others a1 1k
ra2 others a2 1k
ra3 others a3 1k
ra4 others a4 1k
ra5 others a5 1k
ra6 others a6 1k
ra7 others a7 1k
ra8 others a8 1k
ra9 others a9 1k
ra10 others a10 1k
ra11 others a11 1k
ra12 others a12 1k
ra13 others a13 1k
ra14 others a14 1k
ra15 others a15 1k

* controller outputs in PRE and INT, through 1 kOhm
vboost boosts 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {tint} {vdd} {tint+tedge} 0)
vhold holds 0 pwl(0 {vdd} {tint} {vdd} {tint+tedge} 0)
rpd low pd 1k
ren high en_rwl 1k
rkeep high keep 1k
rboost boosts boost 1k
rhold holds hold 1k
rint low s_int 1k
rdump high s_dump 1k
rtest low s_test 1k
rrv low s_rv 1k
rstrobe low strobe 1k
ccomp comp 0 10f

* write a 1 into every row
xwrite wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wd we vdd 0 write_rows

* The buffer loop is broken between VWLH and FB by the probe, and RBL drives SNS as in the column.
xana vdd 0 ibias vth atest a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wd we pd en_rwl keep boost hold s_int s_dump s_test s_rv strobe comp
+ rbl rbl vwlh fb firca_analog
vprobe fb vwlh dc 0 ac 1
iprobe 0 fb dc 0 ac 0

* Write raw waveforms only. meas/wlbuf.py reads them from the run folder and computes the figures.
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vwlh) v(fb) i(vprobe) v(boost) v(xana.rwl0) v(xana.rwl15) v(xana.mi)

* ngspice solves each operating point afresh, which would leave the bitcells between states, so
* every analysis starts from the end of the optran transient in which write_rows.inc writes them.
* A reset drops the optran setting, so it is given again after each. The settling transient keeps
* the trapezoidal rule, and its trapezoidal optran start moves settle_mv by at most 4 uV.
option method=trap
optran 0 0 0 50n 40u 0

* settle with sixteen rows switching
echo "wlbuf: transient, sixteen rows switching on at PRE"
tran 2n 6u 0 5n
wrdata settle.txt v(vdd) v(vwlh) v(boost) v(xana.rwl0) v(xana.rwl15) v(xana.mi)

* inject at one row
echo "wlbuf: loop gain, one row"
alterparam firstrow=1
reset
option method=gear
optran 0 0 0 50n 40u 0
alter vprobe ac=1
alter iprobe ac=0
ac dec 20 1k 1g
wrdata loop1_v.txt v(vwlh) v(fb)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1k 1g
wrdata loop1_i.txt i(vprobe)

* inject at sixteen rows
echo "wlbuf: loop gain, sixteen rows"
alterparam otherrows=1
reset
option method=gear
optran 0 0 0 50n 40u 0
alter vprobe ac=1
alter iprobe ac=0
ac dec 20 1k 1g
wrdata loop16_v.txt v(vwlh) v(fb)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1k 1g
wrdata loop16_i.txt i(vprobe)
.endc
