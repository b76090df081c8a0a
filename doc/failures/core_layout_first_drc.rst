Core layout short of three spacing rules
========================================

Cause
-----

The first GDS of ``layout/core.tcl`` had 53 errors in Magic's full rules, of three kinds:

- The gate contact of the cross-coupled pMOS sat 0.215 um from the p strip. The rule for a poly
  contact near p-type diffusion is 0.235 um, because the p implant around the diffusion counts
  too (licon.9 with psdm.5a).
- The gate of M_SW stopped 5 nm short of its own contact pad, which reads as two poly shapes
  closer than 0.21 um (poly.2).
- The n-well tap above each storage cell was 0.255 um from the p strip (diff/tap.3, 0.27 um).

Fix
---

The p strip moved up by 20 nm, the M_SW gate now runs on into its pad, and the well tap moved up
by 20 nm with the well edge above it. Magic's full rules and the kit's KLayout deck then found no
error (``signoff run signoff/core.toml --only drc,lvs,pex``).
