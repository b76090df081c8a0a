FIRCA bitline shift on the extracted core
.include ../build/bias.spice
.include ../build/wl_buf.spice
.include ../build/wl_driver.spice
.include ../build/write_driver.spice
.include ../build/mirror.spice
.include ../build/integrator.spice
.include ../build/comparator.spice

.param tedge=5n tw0=1u twr=250n twh=150n ten=5.5u tstop=35.5u

* The extracted core with its next stages as schematics, held as the controller holds it in
* conversion (keeper on, mirror output into DUMP) or TEST (keeper off, output to ATEST). Every row
* is written to 1 through the write port, then EN_RWL raises the wordlines of the first rows.
.subckt core_case VDD RBL rows=1 test=0

* feed bias current, threshold and test pad through their source impedances
ibias vdd ibias 100n
rbias vdd ibias 1g
vvth vths 0 0.6
rvth vths vth 1k
cvth vth 0 2p
vatest atests 0 0.9
ratest atests atest 1k
catest atest 0 2p

* write ones into every row, one row at a time
vwe wes 0 pwl(0 0 {tw0-200n} 0 {tw0-200n+tedge} {vdd} {tw0+16*twr} {vdd} {tw0+16*twr+tedge} 0)
vwd wds 0 pwl(0 0 {tw0-300n} 0 {tw0-300n+tedge} {vdd} {tw0+16*twr+100n} {vdd} {tw0+16*twr+100n+tedge} 0)
rwe wes we 1k
rwd wds wd 1k
vwwl0 wwl0s 0 pwl(0 0 {tw0+0*twr} 0 {tw0+0*twr+tedge} {vdd} {tw0+0*twr+twh} {vdd} {tw0+0*twr+twh+tedge} 0)
vwwl1 wwl1s 0 pwl(0 0 {tw0+1*twr} 0 {tw0+1*twr+tedge} {vdd} {tw0+1*twr+twh} {vdd} {tw0+1*twr+twh+tedge} 0)
vwwl2 wwl2s 0 pwl(0 0 {tw0+2*twr} 0 {tw0+2*twr+tedge} {vdd} {tw0+2*twr+twh} {vdd} {tw0+2*twr+twh+tedge} 0)
vwwl3 wwl3s 0 pwl(0 0 {tw0+3*twr} 0 {tw0+3*twr+tedge} {vdd} {tw0+3*twr+twh} {vdd} {tw0+3*twr+twh+tedge} 0)
vwwl4 wwl4s 0 pwl(0 0 {tw0+4*twr} 0 {tw0+4*twr+tedge} {vdd} {tw0+4*twr+twh} {vdd} {tw0+4*twr+twh+tedge} 0)
vwwl5 wwl5s 0 pwl(0 0 {tw0+5*twr} 0 {tw0+5*twr+tedge} {vdd} {tw0+5*twr+twh} {vdd} {tw0+5*twr+twh+tedge} 0)
vwwl6 wwl6s 0 pwl(0 0 {tw0+6*twr} 0 {tw0+6*twr+tedge} {vdd} {tw0+6*twr+twh} {vdd} {tw0+6*twr+twh+tedge} 0)
vwwl7 wwl7s 0 pwl(0 0 {tw0+7*twr} 0 {tw0+7*twr+tedge} {vdd} {tw0+7*twr+twh} {vdd} {tw0+7*twr+twh+tedge} 0)
vwwl8 wwl8s 0 pwl(0 0 {tw0+8*twr} 0 {tw0+8*twr+tedge} {vdd} {tw0+8*twr+twh} {vdd} {tw0+8*twr+twh+tedge} 0)
vwwl9 wwl9s 0 pwl(0 0 {tw0+9*twr} 0 {tw0+9*twr+tedge} {vdd} {tw0+9*twr+twh} {vdd} {tw0+9*twr+twh+tedge} 0)
vwwl10 wwl10s 0 pwl(0 0 {tw0+10*twr} 0 {tw0+10*twr+tedge} {vdd} {tw0+10*twr+twh} {vdd} {tw0+10*twr+twh+tedge} 0)
vwwl11 wwl11s 0 pwl(0 0 {tw0+11*twr} 0 {tw0+11*twr+tedge} {vdd} {tw0+11*twr+twh} {vdd} {tw0+11*twr+twh+tedge} 0)
vwwl12 wwl12s 0 pwl(0 0 {tw0+12*twr} 0 {tw0+12*twr+tedge} {vdd} {tw0+12*twr+twh} {vdd} {tw0+12*twr+twh+tedge} 0)
vwwl13 wwl13s 0 pwl(0 0 {tw0+13*twr} 0 {tw0+13*twr+tedge} {vdd} {tw0+13*twr+twh} {vdd} {tw0+13*twr+twh+tedge} 0)
vwwl14 wwl14s 0 pwl(0 0 {tw0+14*twr} 0 {tw0+14*twr+tedge} {vdd} {tw0+14*twr+twh} {vdd} {tw0+14*twr+twh+tedge} 0)
vwwl15 wwl15s 0 pwl(0 0 {tw0+15*twr} 0 {tw0+15*twr+tedge} {vdd} {tw0+15*twr+twh} {vdd} {tw0+15*twr+twh+tedge} 0)
rwwl0 wwl0s wwl0 1k
rwwl1 wwl1s wwl1 1k
rwwl2 wwl2s wwl2 1k
rwwl3 wwl3s wwl3 1k
rwwl4 wwl4s wwl4 1k
rwwl5 wwl5s wwl5 1k
rwwl6 wwl6s wwl6 1k
rwwl7 wwl7s wwl7 1k
rwwl8 wwl8s wwl8 1k
rwwl9 wwl9s wwl9 1k
rwwl10 wwl10s wwl10 1k
rwwl11 wwl11s wwl11 1k
rwwl12 wwl12s wwl12 1k
rwwl13 wwl13s wwl13 1k
rwwl14 wwl14s wwl14 1k
rwwl15 wwl15s wwl15 1k

* hold the activations of the first rows through 1 kOhm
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

* drive the controller outputs of the mode through 1 kOhm; the wordlines rise after the write
venrwl enrwls 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
vhigh high 0 {vdd}
vlow low 0 0
vkeep keeps 0 {test ? 0 : vdd}
vdump dumps 0 {test ? 0 : vdd}
vtest tests 0 {test ? vdd : 0}
rpd low pd 1k
ren enrwls en_rwl 1k
rkeep keeps keep 1k
rboost low boost 1k
rhold high hold 1k
rint low s_int 1k
rdump dumps s_dump 1k
rtest tests s_test 1k
rrv tests s_rv 1k
rstrobe low strobe 1k
ccomp comp 0 10f

* the extracted core, with SNS tied to RBL as in the column
xcore rbl rbl mi rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb ibias vwlh keep repd vbp pd vdd 0 core

* bias lines, wordline level and drivers
xbias ibias vbp pd vdd 0 bias
xbuf ibias vwlh vwlh boost pd vbp vdd 0 wl_buf
xdrv0 a0 en_rwl rwl0 vwlh vdd 0 wl_driver
xdrv1 a1 en_rwl rwl1 vwlh vdd 0 wl_driver
xdrv2 a2 en_rwl rwl2 vwlh vdd 0 wl_driver
xdrv3 a3 en_rwl rwl3 vwlh vdd 0 wl_driver
xdrv4 a4 en_rwl rwl4 vwlh vdd 0 wl_driver
xdrv5 a5 en_rwl rwl5 vwlh vdd 0 wl_driver
xdrv6 a6 en_rwl rwl6 vwlh vdd 0 wl_driver
xdrv7 a7 en_rwl rwl7 vwlh vdd 0 wl_driver
xdrv8 a8 en_rwl rwl8 vwlh vdd 0 wl_driver
xdrv9 a9 en_rwl rwl9 vwlh vdd 0 wl_driver
xdrv10 a10 en_rwl rwl10 vwlh vdd 0 wl_driver
xdrv11 a11 en_rwl rwl11 vwlh vdd 0 wl_driver
xdrv12 a12 en_rwl rwl12 vwlh vdd 0 wl_driver
xdrv13 a13 en_rwl rwl13 vwlh vdd 0 wl_driver
xdrv14 a14 en_rwl rwl14 vwlh vdd 0 wl_driver
xdrv15 a15 en_rwl rwl15 vwlh vdd 0 wl_driver

* write port, mirror, integrator and comparator
xwrite wd we wbl wblb vdd 0 write_driver
xmirror mi mo vbp pd vdd 0 mirror
xint mo repd vint vth atest hold s_int s_dump s_test s_rv vbp pd vdd 0 integrator
xcmp vint vth strobe comp vdd 0 comparator

* estimated wire loads outside the core, as in the column
cmi mi 0 10f
cmo mo 0 10f
cvwlh vwlh 0 40f
.ends core_case

* set the supply through its source resistance
vvdd vsup 0 {vdd}
rvdd vsup vdd 0.5
cdec vdd 0 100p

* run the four cases side by side
xconv1 vdd rbl_conv1 core_case rows=1 test=0
xconv16 vdd rbl_conv16 core_case rows=16 test=0
xtest1 vdd rbl_test1 core_case rows=1 test=1
xtest16 vdd rbl_test16 core_case rows=16 test=1

* Tighten the relative tolerance, because its default of 1e-3 lets a settled 0.5 V bitline wander
* by more than a millivolt, which is as large as the shift being measured
.option reltol=1e-5
.tran 10n {tstop} 0 50n
.save v(rbl_conv1) v(rbl_conv16) v(rbl_test1) v(rbl_test16)

* Write the four bitlines against time; meas/core_bitline.py reads them from the run folder
.control
set wr_singlescale
set wr_vecnames
echo "core_bitline: write every row, then hold the wordlines for 30 us"
run
wrdata core_bitline.txt v(rbl_conv1) v(rbl_conv16) v(rbl_test1) v(rbl_test16)
.endc
.end
