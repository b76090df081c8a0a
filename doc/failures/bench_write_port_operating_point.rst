Block testbenches could not start from written weights
======================================================

Cause
-----

Once the core is extracted, its nets are renamed, so the block testbenches (bitline, clamp_loop,
testpad, mismatch, wlbuf) had to give up their pulls on each cell's Q and QB and write the weights
through WWL, WD and WE instead. Their ``op`` and ``ac`` analyses cannot start from a transient
that writes, because ngspice solves every operating point afresh. In scratch decks a latch written
by ``tran`` came back between states from the following ``op``, with or without ``snsave`` and
``snload``, and an ``optran`` operating point started again from 0 V. Writing at the operating
point itself failed too. With WE and all sixteen WWLs held high, sixteen cells that start the
wrong way outdrive the write driver, which is sized for one row. Source stepping left WBLB at
0.75 V and every Q at 26 mV at tt, gmin stepping left cells between states (Q down to 0.4 to
0.6 V) at tt, ss_cold and fs_cold, and a power-up transient left every Q near 25 mV at tt, ss_cold
and ff_hot.

Two ngspice details cost further runs. The ``optran`` supply ramp factor keeps following its cosine
after the ramp time, so the sources swing between zero and full value for the rest of the
transient (a timebase reached 4.9 V in place of 9.8 V). The trapezoidal rule leaves capacitor
currents ringing at the end of the ``optran`` transient: the test-pad replica current read
118 nA in place of 96 nA at tt, and RBL sat 3 mV low at fs_cold.

Fix
---

``benches/write_rows.inc`` writes the rows inside the transient that ngspice runs to find the
operating point (``optran 0 0 0 50n 40u 0``, no plain iteration, no stepping, no ramp). Sources
hold still in that transient, so a timebase, a current charging a capacitor, opens WE and then
each WWL in turn through 1 kOhm with WD high, and every line is low again by 8 us. ``optran`` is
given again after each ``reset``, which drops it. The operating points use Gear integration. The
settling transient of wlbuf and the comparator search of mismatch keep the trapezoidal rule.

A scratch copy of the bitline testbench printed Q and QB of all 64 cells of its four columns at
each of the five corners. Every Q sat at VDD and every QB below 4 uV, and with WD tied low in place
of high every Q sat below 4 uV, so the port writes them. The bitline figures equal those of the
pulled cells at all five corners (shift_mv 1.7231 mV at tt, 1.6416 mV at fs_cold).
