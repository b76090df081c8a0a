* Weight write for the block testbenches

* ngspice solves every operating point afresh, and a plain one leaves the bitcells between states.
* The block testbenches therefore take it from a transient (optran 0 0 0 50n 40u 0), which ngspice
* continues into the analysis that follows. Independent sources hold still during that transient,
* so a timebase here, a current charging a capacitor, opens WE and then each WWL in turn with WD
* high, one row at a time as the write driver expects. Every WWL and WE is low again by 8 us, so the
* port is idle when the operating point is taken at 40 us. Give optran no supply ramp, because its
* ramp factor keeps following a cosine after the ramp time, and set method=gear, because the
* trapezoidal rule leaves capacitor currents ringing at its end (22 nA in the test-pad testbench
* at tt, 3 mV on RBL at fs_cold).
.subckt write_rows WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WD WE VDD VSS

* timebase, 1 V/us at first and 10 V in the end
iclock VSS clock 1u
cclock clock VSS 1p
rclock clock VSS 10meg

* open WE from 1.6 to 5.4 V and one row each 0.2 V from 2 V, with edges of about 10 ns
.func opened(x, start, stop) {0.5 * (tanh((x - start) / 0.01) - tanh((x - stop) / 0.01))}
bwe wes VSS v = {vdd} * opened(v(clock), 1.6, 5.4)
bwwl0 wwl0s VSS v = {vdd} * opened(v(clock), 2.0, 2.1)
bwwl1 wwl1s VSS v = {vdd} * opened(v(clock), 2.2, 2.3)
bwwl2 wwl2s VSS v = {vdd} * opened(v(clock), 2.4, 2.5)
bwwl3 wwl3s VSS v = {vdd} * opened(v(clock), 2.6, 2.7)
bwwl4 wwl4s VSS v = {vdd} * opened(v(clock), 2.8, 2.9)
bwwl5 wwl5s VSS v = {vdd} * opened(v(clock), 3.0, 3.1)
bwwl6 wwl6s VSS v = {vdd} * opened(v(clock), 3.2, 3.3)
bwwl7 wwl7s VSS v = {vdd} * opened(v(clock), 3.4, 3.5)
bwwl8 wwl8s VSS v = {vdd} * opened(v(clock), 3.6, 3.7)
bwwl9 wwl9s VSS v = {vdd} * opened(v(clock), 3.8, 3.9)
bwwl10 wwl10s VSS v = {vdd} * opened(v(clock), 4.0, 4.1)
bwwl11 wwl11s VSS v = {vdd} * opened(v(clock), 4.2, 4.3)
bwwl12 wwl12s VSS v = {vdd} * opened(v(clock), 4.4, 4.5)
bwwl13 wwl13s VSS v = {vdd} * opened(v(clock), 4.6, 4.7)
bwwl14 wwl14s VSS v = {vdd} * opened(v(clock), 4.8, 4.9)
bwwl15 wwl15s VSS v = {vdd} * opened(v(clock), 5.0, 5.1)

* drive the port through 1 kOhm, WD high throughout
rwd VDD WD 1k
rwe wes WE 1k
rwwl0 wwl0s WWL0 1k
rwwl1 wwl1s WWL1 1k
rwwl2 wwl2s WWL2 1k
rwwl3 wwl3s WWL3 1k
rwwl4 wwl4s WWL4 1k
rwwl5 wwl5s WWL5 1k
rwwl6 wwl6s WWL6 1k
rwwl7 wwl7s WWL7 1k
rwwl8 wwl8s WWL8 1k
rwwl9 wwl9s WWL9 1k
rwwl10 wwl10s WWL10 1k
rwwl11 wwl11s WWL11 1k
rwwl12 wwl12s WWL12 1k
rwwl13 wwl13s WWL13 1k
rwwl14 wwl14s WWL14 1k
rwwl15 wwl15s WWL15 1k
.ends write_rows
