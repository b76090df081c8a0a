Co-simulated column counting one low
====================================

Cause
-----

The first co-simulated ``dp1`` run at tt (controller in Icarus through d_cosim, ``.option klu
xtrtol=7``, trapezoidal rule) read 3 and 3 instead of 4 and 4. VINT, its peak and its slope were
right: at the falling clock edge half a cycle before the ideal crossing, VINT stood 2.8 mV above
VTH, and the comparator still decided low, 70 ns after its strobe. With the controller's clock
edges gone from the netlist, the steps through the comparator's regeneration are far longer than
they were with the transistor controller, and at a few millivolts of overdrive the trapezoidal
rule lets the latch settle the wrong way. The same deck with each of these changes gave, at tt:

=============================================  ===========  =========
options (all with KLU)                         counts       run time
=============================================  ===========  =========
xtrtol=7, trapezoidal                          3, 3         25 s
xtrtol=7, trapezoidal, chgtol=1e-17            3, 3         38 s
trtol=1 (XSPICE's own default)                 4, 4         37 s
xtrtol=7, Gear order 2                         4, 4         29 s
xtrtol=7, Gear order 2, bypass                 3, 4         21 s
xtrtol=7, Gear order 2, chgtol=1e-17, bypass   4, 4         46 s
=============================================  ===========  =========

Fix
---

The co-simulated benches run second-order Gear with the default truncation tolerance and without
bypass (``benches/controller_cosim.inc``). The offset search of the ``mismatch`` bench met the same
comparator hazard earlier (failure note 'Offset search wrong with a coarse time step').

Remaining error at the default tolerance
----------------------------------------

With Gear at the default relative tolerance (1e-3), ``dp1`` and ``testwake`` at ff_hot read 3 on
their first conversion and 4 on their second (runs of 2026-12-26 on commit caad729). The same deck
read 4 and 4 with ``trtol=1`` and with ``reltol=1e-4``. In the CI run of 2026-12-26 on commit 865e5cf,
7 of the 50 conversions of ``dp0``, ``dp1``, ``dp8``, ``dp16`` and ``testwake`` read one count off
4 N, and the count rows carried this error of up to one count.

Each whole-column bench now prints the unrounded count of every conversion: VINT and VTH are read
10 ns ahead of each falling clock edge, where the comparator is strobed, and their crossing is
interpolated between strobes and counted in clock cycles from the edge that starts DIS, less the
four blanked cycles. It also prints ``rounding_misses``, the conversions whose COUNT is not that
value rounded. Three of the off-by-one conversions of the CI runs were repeated with
``signoff sim`` at one corner each, on the tree of commit 049147f (extracted core, other blocks as
schematics), with these options added to the co-simulated decks. Time points are the rows of each
run's waveform table. The wall-clock times were taken with five runs and other work sharing the
eight cores, so only the time points compare fairly.

==========================================  ===============  ==============  ==============  ===========
option                                      dp1 at fs_cold   dp8 at sf_cold  dp16 at ff_hot  time points
                                            COUNT (unrounded for each conversion)            against none
==========================================  ===============  ==============  ==============  ===========
none (reltol 1e-3)                          5, 4 (3.92)      31, 32 (31.59)  65, 64 (64.33)  1
reltol=1e-4                                 4, 4             32, 32          64, 64          1.63 to 1.95
reltol=3e-4                                 4, 4             32, 32          64, 64          1.24 to 1.43
trtol=1 (xtrtol=1)                          4, 4             32, 32          64, 64          1.50 to 1.77
trtol=2 (xtrtol=2)                          4, 4             32, 32          64, 64          1.28 to 1.46
breakpoints every 2 ns for 40 ns after      4, 4             32, 32          64, 64          1.93 to 2.33
each falling clock edge
breakpoints every 0.2 ns from 2.4 to 5 ns   4, 4             32, 31          64, 64          1.70 to 1.93
after each falling clock edge
==========================================  ===============  ==============  ==============  ===========

Without a change, each of the three read one conversion one count off its rounded crossing (dp1 5
with the crossing at 3.92, dp8 31 at 31.59, dp16 65 at 64.33): at the strobe next to the crossing
the comparator decided 3.8, 0.6 and 1.1 mV of overdrive the wrong way. Every tolerance setting read every conversion as its rounded crossing,
and the unrounded counts agreed within 0.1 between settings. The breakpoint grids cost more, and
the narrow one, which cuts the integration order to one at each of its breakpoints, still read 31
at sf_cold. The dense points that the tight tolerances add lie in the 2.5 to 4.5 ns after each
falling clock edge in which the comparator's input pair sets its decision.

Fix of the tolerance
--------------------

The co-simulated decks run at ``reltol=3e-4`` (``benches/controller_cosim.inc``), the cheapest
setting that read every conversion right. Before the CI run, every whole-column bench of
``signoff/firca.toml`` was run once at every corner on the extracted signal path, and every
conversion read its rounded crossing.

In the CI run on commit 79cd11c, every conversion of the column's configuration and of the
comparator's read its rounded crossing. Three conversions, in the mirror's and the integrator's own
configurations at fs_cold (comparator as its schematic), crossed at 63.59 and 63.60 and read 63.
VINT was then 0.6 mV above VTH at the strobe, inside the comparator's offset of about 1 mV, which
ends a count early when VINT is that little above VTH. The integrator's run repeated at
``reltol=1e-4`` read 64 and 63 with the crossings at 63.64 and 63.53, so within about 0.15 count of
the rounding point the offset, not the tolerance, decides.
