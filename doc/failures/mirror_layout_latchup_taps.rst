Mirror layout out of latch-up reach of its taps
===============================================

Cause
-----

The first GDS of the mirror tapped the well of the matched rows only along the top of the main
devices, and the bias row had one well tap at its right end and one substrate tap between its
n-channel and p-channel devices. Magic's full rules require every p diffusion within 15 um of an
n tap (LU.3) and every n diffusion within 15 um of a p tap (LU.2), and found 18 errors:

- 12 of LU.3 on the source and drain columns of the six cascode fingers, from their bottom
  edge up to 14 um above it. The fingers are 20 um tall and hang below the main row, so their
  lower part was 15 to 29 um from the tap.
- 5 of LU.3 on MS, MB and the left end of MBD, up to 36 um from the well tap.
- 1 of LU.2 on MN1, 22 um from the substrate tap.

The kit's KLayout deck found no error in the same GDS, and LVS matched.

Fix
---

A second well tap runs under the cascode row. Its li is broken around each cascode drain
and strapped on metal 2 to the VDD rail. The substrate tap now sits between MN1 and MN2, and the
p-channel devices lie between two well taps, one on each side of MBD. Both decks then found no
error, and LVS still matched (``signoff run signoff/mirror.toml --only drc,lvs,pex``). The block
grew from 41.0 um to 41.6 um in height (63.1 um wide, 2587.9 um2 to 2625.4 um2).
