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
