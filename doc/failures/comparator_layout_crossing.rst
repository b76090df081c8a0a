Comparator layout offset from its crossings
===========================================

Cause
-----

The first comparator layout passed DRC and LVS, but its crossings were not balanced. Between the
rows of the input quad, net3 crossed on metal 2 and net4 on metal 3 over the same path, and
net4's via stacks put 0.7 um metal 3 pads beside the INN gates. The tail was drawn left of the
axis, CLKB and HALT rose on metal 1 just left and right of it, and they passed under the O1 and
O2 crossing, where O1 ran on metal 2 and O2 on metal 3. In the capacitance-only extraction of
``signoff/comparator.toml``, net4 carried 0.49 fF more wiring than net3, O1 had 0.27 fF more
to HALT and O2 0.06 fF more to CLKB.

The integrating nodes are small, so the trip point follows such differences closely. The
comparator testbench of the model bench (``benches/model_comparator.inc``, VINT ramped by 0.1 mV
a cycle, tt) gave these trip points above VTH at ngspice's default tolerance:

=======================================  ==================  ==============  ==========
comparator                               net3 and net4 (fF)  O1 and O2 (fF)  trip point
=======================================  ==================  ==============  ==========
schematic                                                                    1.1 mV
schematic, 0.5 fF more from net4 to VSS                                      2.9 mV
schematic, 0.5 fF more from O2 to VSS                                        1.95 mV
first layout                             9.62, 10.11         5.50, 5.56      3.2 mV
drains crossed on equal tracks           10.01, 10.04        5.81, 5.78      1.8 mV
the same, O1 and O2 wiring averaged                                          1.0 mV
final layout                             10.03, 10.06        5.83, 5.80      0.8 mV
=======================================  ==================  ==============  ==========

With reltol=1e-4 the schematic, the first layout and the final layout gave 1.0, 3.2 and 0.8 mV.
The first layout therefore added 2.2 mV to the comparator's offset, against a budget of 2.5 mV
for the whole comparator. In ``dp1`` at tt, run at ngspice's default tolerance before the column
decks moved to reltol=3e-4, it read 3 and 5 (unrounded 4.48 and 3.95). Neither conversion
equalled its rounded crossing, and the first decided low with VINT 2.9 mV above VTH.

Fix
---

net3 and net4 now cross on two metal 2 tracks of equal length, placed as mirror images about the
middle of the channel, and only their two rises beside the right-hand drain column are offset,
by 0.48 um. The tail stands on the axis with both gates contacted at both ends, CLKB rises in a
mirrored pair, and HALT runs along the axis on metal 3. O1 and O2 cross on two metal 2 tracks
with gate legs of equal length, and in the logic rows net5 runs between the O1 and O2 track and
the CLKB and HALT tracks. The step in between (drains fixed, O1 and O2 not) located the
remaining 0.7 mV on the output side, because averaging only the O1 and O2 wiring removed it.

The final layout has no DRC error in either deck and matches LVS
(``signoff run signoff/comparator.toml --only drc,lvs,pex``). Its comparator trips 0.8 mV above
VTH, within 0.3 mV of the schematic, and ``dp1`` at tt, at the decks' reltol=3e-4, read 4 and 4
(unrounded 3.96 and 3.95).
