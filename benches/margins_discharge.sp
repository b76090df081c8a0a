FIRCA discharge replica headroom at the start of DIS with sixteen rows
.include ../cells/firca_col.spice
.include write_rows.inc

* One conversion at sixteen rows from idle, with the controller's switch lines as the controller
* drives them on its clock edges: PRE from tpre (1 us) for two cycles, INT for four, then DIS at
* 4 us, which the tran command below runs one cycle past.
.param tclk=500n tedge=5n tpre=1u
.param tint={tpre+2*tclk} tdis={tint+4*tclk}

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

* controller outputs through 1 kOhm: PRE raises BOOST and EN_RWL, INT moves the mirror output
* from DUMP onto VINT and opens HOLD, DIS drops the RWLs and steers the replica drain onto VINT
vboost boosts 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {tint} {vdd} {tint+tedge} 0)
ven ens 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {tdis} {vdd} {tdis+tedge} 0)
vhold holds 0 pwl(0 {vdd} {tint} {vdd} {tint+tedge} 0)
vint ints 0 pwl(0 0 {tint} 0 {tint+tedge} {vdd} {tdis} {vdd} {tdis+tedge} 0)
vdump dumps 0 pwl(0 {vdd} {tint} {vdd} {tint+tedge} 0 {tdis} 0 {tdis+tedge} {vdd})
vrv rvs 0 pwl(0 0 {tdis} 0 {tdis+tedge} {vdd})
vstrobe strobes 0 pulse(0 {vdd} {tdis+tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rpd low pd 1k
ren ens en_rwl 1k
rkeep high keep 1k
rboost boosts boost 1k
rhold holds hold 1k
rint ints s_int 1k
rdump dumps s_dump 1k
rtest low s_test 1k
rrv rvs s_rv 1k
rstrobe strobes strobe 1k
ccomp comp 0 10f

xana vdd 0 ibias vth atest a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wd we pd en_rwl keep boost hold s_int s_dump s_test s_rv strobe comp
+ rbl rbl vwlh vwlh firca_analog

* write a 1 into every row
xwrite wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wd we vdd 0 write_rows

* Write raw waveforms only. meas/margins.py reads them from the run folder. The top read device
* of each replica string (drain side) is the one that leaves saturation first when REPD falls.
* The device values need the schematic netlists, so this testbench runs only with --schematic.
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(s_rv) v(xana.vint) v(xana.repd)
+ @m.xana.xcore.xrep00.xm_rd.msky130_fd_pr__nfet_01v8[vds] @m.xana.xcore.xrep00.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xana.xcore.xrep10.xm_rd.msky130_fd_pr__nfet_01v8[vds] @m.xana.xcore.xrep10.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xana.xcore.xrep20.xm_rd.msky130_fd_pr__nfet_01v8[vds] @m.xana.xcore.xrep20.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xana.xcore.xrep30.xm_rd.msky130_fd_pr__nfet_01v8[vds] @m.xana.xcore.xrep30.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]

* ngspice solves each operating point afresh, which would leave the bitcells between states, so
* every analysis starts from the end of the optran transient in which write_rows.inc writes them.
echo "margins_discharge: one conversion to the start of DIS"
option method=gear
optran 0 0 0 50n 40u 0
tran 2n 5u 0 5n

* name the device values for the table
let rep0_vds = @m.xana.xcore.xrep00.xm_rd.msky130_fd_pr__nfet_01v8[vds]
let rep0_vdsat = @m.xana.xcore.xrep00.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
let rep1_vds = @m.xana.xcore.xrep10.xm_rd.msky130_fd_pr__nfet_01v8[vds]
let rep1_vdsat = @m.xana.xcore.xrep10.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
let rep2_vds = @m.xana.xcore.xrep20.xm_rd.msky130_fd_pr__nfet_01v8[vds]
let rep2_vdsat = @m.xana.xcore.xrep20.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
let rep3_vds = @m.xana.xcore.xrep30.xm_rd.msky130_fd_pr__nfet_01v8[vds]
let rep3_vdsat = @m.xana.xcore.xrep30.xm_rd.msky130_fd_pr__nfet_01v8[vdsat]
wrdata discharge.txt v(vdd) v(s_rv) v(xana.vint) v(xana.repd) rep0_vds rep0_vdsat rep1_vds rep1_vdsat
+ rep2_vds rep2_vdsat rep3_vds rep3_vdsat
.endc
.end
