Mismatch deck starving the mirror at low supply
===============================================

Cause
-----

The ``mismatch`` deck read the column current as the current that the reset switch passed from VINT
into the VTH source, with VTH at the 0.85 V bias level. That nMOS (W = 1 um, L = 0.15 um, gate at
VDD) has only 0.77 V of gate drive there at 1.62 V, less its body-raised threshold, so at ss_cold and
fs_cold it cannot carry seventeen units. VINT rose until the mirror output left saturation: a
ss_cold sample printed VINT = 1.613 V and MO = 1.613 V with VTH at 0.850 V, and the column-to-replica
ratios read 1.1 to 4.3 at ss_cold against about 17 at tt (two samples each, ``signoff sim`` on
2026-12-26).

Fix
---

The column current now leaves through the test pad's transmission gate (S_TEST high, S_INT low)
into the pad source, which the deck sets to the same 0.85 V. The gate conducts at any level, and
the replica current is still read through the reset switch, where it is only one unit. With two
samples at each corner the ratios then read 16.86 to 16.93 at ss_cold, 16.79 to 16.85 at fs_cold and
16.93 to 16.97 at tt, and the deck is valid at every corner. Its row stays at tt with 50 samples.
