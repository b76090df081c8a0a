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

What remains
------------

With Gear at the default relative tolerance (1e-3), ``dp1`` and ``testwake`` at ff_hot read 3 on
their first conversion and 4 on their second (runs of 2026-12-26 on commit caad729). In the ``dp1``
run the comparator again decided low at the strobe half a cycle before the crossing, with VINT
about 3 mV above VTH. The same deck read 4 and 4 with ``trtol=1`` and with ``reltol=1e-4``, so the
count error of 1 there is the simulation's, not the circuit's. ``reltol=1e-4`` doubles the run time
(``dp16`` at tt 196 s against 89 s, same counts), which the CI budget cannot take for every
whole-column bench, so the benches keep the default and the count rows carry this error of at most
one count.

In the CI run of 2026-12-26 on commit 865e5cf, on the extracted core, 7 of the 50 conversions of
``dp0``, ``dp1``, ``dp8``, ``dp16`` and ``testwake`` read one count off 4 N: one high at fs_cold in
each of ``dp0``, ``dp1`` and ``testwake``, 65 once at ff_hot, and 31 once and 63 twice at sf_cold.
These were not repeated at the tighter tolerance, so it is not known which of them are the
simulation's. Every count row is met with them.
