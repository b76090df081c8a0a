Block configurations judged on the schematic
============================================

Cause
-----

The first configurations of the mirror, comparator, integrator and wl_buf listed every leaf cell
in ``[library]``, with only their own block given a layout, so that the column's decks found each
subcircuit. signoff judges a row of kind analog on the extracted netlists alone: with leaves listed
that have no layout, it reported each row as met on the schematic and failed it. In the CI run on
commit 6dca982 all four ended SIGNOFF FAIL on that alone: DRC, LVS and extraction passed, and
every row was met at every corner (``mirror_count_err_dp16`` and ``integrator_count_err_dp16`` at
most 1 count, ``comparator_count_err_dp1`` 0, ``wlbuf_pm`` at least 93.9 deg).

Fix
---

Each block configuration lists only its own block, with its layout, as ``signoff/core.toml`` does.
Its decks (``benches/block_dp1.sp``, ``block_dp16.sp`` and ``block_wlbuf.sp``, written by
``benches/make_decks.py``) include every leaf's schematic through ``benches/leaf_schematics.inc``,
and signoff drops the listed block's copy and simulates its extraction. The testbench of the
``wlbuf`` bench moved into ``benches/wlbuf.inc``, which the column's deck and wl_buf's deck both
include. In single runs at tt, wl_buf's row read the same 93.89 deg as its first extracted run and
the comparator's row read 4 and 4, both reported as met on the extracted netlist, and the column's
``wlbuf`` bench read the same 92.50 deg as before the split.
