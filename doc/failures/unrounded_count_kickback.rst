Unrounded count read through kickback
=====================================

Cause
-----

The first measurement of the unrounded count took the first time after DIS started at which the
waveform VINT - VTH fell through zero. Between strobes that difference is not smooth: the clock
edges and the comparator's kickback put steps of 1 to 3 mV on VTH (2 pF behind 1 kOhm) and on VINT,
which is up to half a count. In ``dp16`` at ff_hot at reltol=1e-4 the two conversions, both reading
64, gave 64.01 and 64.42 from such steps. A second version read the difference at the strobes,
but also at those after DONE, when the reset switch pulls VINT onto VTH: where the comparator had
tripped early, the crossing was found only there, and ``dp8`` at sf_cold gave 32.48 for a
conversion whose ramp crossed at 31.59.

Fix
---

``meas/conversion.py`` reads VINT and VTH 10 ns ahead of each falling clock edge, where the
comparator is strobed and neither kick is present, and interpolates the crossing between the two
strobes around it. Only strobes before DONE count, and an early trip is extrapolated from the last
two. The two conversions of the ``dp16`` run then read 64.35 and 64.42, and the ``dp8`` one 31.59.
Its tests include a VTH kicked by 5 mV between strobes and a DONE half a cycle before the crossing.
