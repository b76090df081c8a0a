..
   Written by scripts/crossings_table.py through make crossings; rerun it rather than edit this file.

Crossings
=========

The sign-off corners pair slow process with low supply and high resistance and capacitance
(ss_cold), and fast process with high supply and low resistance and capacitance (ff_hot). Before
the corners count as closed, each block's shortest testbench also runs where the specification's
ranges cross those pairings: slow process at high supply, fast process at low supply, and passives
against transistors. The first two crossings keep the passives of ss_cold and ff_hot, and the last
two keep their supply and temperature, so each changes one thing against a sign-off corner. These
runs are not part of CI. You run them with ``make crossings``, which reads ``studies/crossings.toml``
and writes this page.

.. list-table:: Crossing corners
   :header-rows: 1
   :widths: 14 14 12 14 20

   * - Corner
     - Process
     - VDD
     - Temperature
     - res, cap
   * - ss_cold_hi
     - ss
     - 1.98 V
     - 0 C
     - high, high
   * - ff_hot_lo
     - ff
     - 1.62 V
     - 70 C
     - low, low
   * - ss_rclo
     - ss
     - 1.62 V
     - 0 C
     - low, low
   * - ff_rchi
     - ff
     - 1.98 V
     - 70 C
     - high, high

Each block runs in a short testbench that exercises it:

.. list-table:: Benches
   :header-rows: 1
   :widths: 14 40

   * - Bench
     - Covers
   * - ``bitline``
     - array and clamp, bitline shift
   * - ``margins_bitline``
     - headroom of the read device, M1 and the mirror output cascode
   * - ``clamp_loop``
     - clamp stability
   * - ``wlbuf``
     - wl_buf stability and settling
   * - ``testpad``
     - mirror, through the test pad
   * - ``margins_discharge``
     - headroom of the discharge replica as DIS starts
   * - ``dp0``
     - controller and comparator, with no row active
   * - ``dp1``
     - write port, integrator and discharge replica at one unit
   * - ``dp16``
     - integrator swing and mirror output at full scale

Results
-------

A figure that is not met carries the sign-off command's own verdict on the row at that corner,
and a stretch row gates nothing. The runs table gives the blocks that each run simulated from
their extraction. Every other block was simulated from its schematic.
The margin rows are the project's own check that each device stays in saturation (V_DS - V_DSAT
above 0). Every other limit is the specification's.

.. list-table:: Rows at the crossings
   :header-rows: 1
   :widths: 18 10 16 10 10 10 10

   * - Row
     - Bench
     - Limit
     - ss_cold_hi
     - ff_hot_lo
     - ss_rclo
     - ff_rchi
   * - bl_shift
     - bitline
     - at most 10 mV
     - 1.62
     - 1.934
     - 1.695
     - 1.891
   * - bl_shift_stretch
     - bitline
     - at most 3 mV
     - 1.62
     - 1.934
     - 1.695
     - 1.891
   * - margin_rd
     - margins_bitline
     - at least 0 mV
     - 341.8
     - 238.9
     - 338.3
     - 241.2
   * - margin_m1
     - margins_bitline
     - at least 0 mV
     - 606.1
     - 570.1
     - 247.2
     - 929.3
   * - margin_mo
     - margins_bitline
     - at least 0 mV
     - 728.2
     - 317
     - 375.3
     - 669.8
   * - margin_rep
     - margins_discharge
     - at least 0 mV
     - 310.6
     - 223.2
     - 330.4
     - 206.2
   * - clamp_pm_dp1
     - clamp_loop
     - at least 45 deg
     - 82.5
     - 81.87
     - 80.95
     - 83.45
   * - clamp_pm_dp16
     - clamp_loop
     - at least 45 deg
     - 89.65
     - 89.76
     - 89.43
     - 89.94
   * - wlbuf_pm
     - wlbuf
     - at least 45 deg
     - 93.71
     - 93.77
     - 94.47
     - 93.72
   * - wlbuf_settle
     - wlbuf
     - at most 2 mV
     - 0.04817
     - 0.2322
     - 0.3308
     - 0.1666
   * - testpad_err
     - testpad
     - at most 5 %
     - 0.3779
     - 1.078
     - 0.3007
     - 1.188
   * - count_err_dp0
     - dp0
     - at most 2 counts
     - 0
     - 0
     - 0
     - 0
   * - count_err_dp1
     - dp1
     - at most 2 counts
     - 0
     - 0
     - 0
     - 0
   * - count_err_dp16
     - dp16
     - at most 2 counts
     - 0
     - 1
     - 0
     - 0

Every row that gates was met at every crossing.

Runs
----

Each bench ran once at each crossing, with its own output folder. The exit status is that of
``signoff sim``, which is 0 only when every row of the run that gates was met.

.. list-table:: Runs
   :header-rows: 1
   :widths: 10 10 14 36 18 10 6

   * - Bench
     - Crossing
     - Date
     - Command
     - Tree
     - Netlists
     - Exit
   * - bitline
     - ss_cold_hi
     - 2026-12-26 02:57 UTC
     - ``signoff sim studies/crossings.toml bitline --corner ss_cold_hi --out build/signoff/crossings.bitline.ss_cold_hi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - bitline
     - ff_hot_lo
     - 2026-12-26 02:57 UTC
     - ``signoff sim studies/crossings.toml bitline --corner ff_hot_lo --out build/signoff/crossings.bitline.ff_hot_lo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - bitline
     - ss_rclo
     - 2026-12-26 02:58 UTC
     - ``signoff sim studies/crossings.toml bitline --corner ss_rclo --out build/signoff/crossings.bitline.ss_rclo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - bitline
     - ff_rchi
     - 2026-12-26 02:58 UTC
     - ``signoff sim studies/crossings.toml bitline --corner ff_rchi --out build/signoff/crossings.bitline.ff_rchi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - margins_bitline
     - ss_cold_hi
     - 2026-12-26 02:58 UTC
     - ``signoff sim studies/crossings.toml margins_bitline --corner ss_cold_hi --schematic --out build/signoff/crossings.margins_bitline.ss_cold_hi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - schematics
     - 0
   * - margins_bitline
     - ff_hot_lo
     - 2026-12-26 02:58 UTC
     - ``signoff sim studies/crossings.toml margins_bitline --corner ff_hot_lo --schematic --out build/signoff/crossings.margins_bitline.ff_hot_lo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - schematics
     - 0
   * - margins_bitline
     - ss_rclo
     - 2026-12-26 02:59 UTC
     - ``signoff sim studies/crossings.toml margins_bitline --corner ss_rclo --schematic --out build/signoff/crossings.margins_bitline.ss_rclo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - schematics
     - 0
   * - margins_bitline
     - ff_rchi
     - 2026-12-26 02:59 UTC
     - ``signoff sim studies/crossings.toml margins_bitline --corner ff_rchi --schematic --out build/signoff/crossings.margins_bitline.ff_rchi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - schematics
     - 0
   * - clamp_loop
     - ss_cold_hi
     - 2026-12-26 02:59 UTC
     - ``signoff sim studies/crossings.toml clamp_loop --corner ss_cold_hi --out build/signoff/crossings.clamp_loop.ss_cold_hi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - clamp_loop
     - ff_hot_lo
     - 2026-12-26 02:59 UTC
     - ``signoff sim studies/crossings.toml clamp_loop --corner ff_hot_lo --out build/signoff/crossings.clamp_loop.ff_hot_lo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - clamp_loop
     - ss_rclo
     - 2026-12-26 03:00 UTC
     - ``signoff sim studies/crossings.toml clamp_loop --corner ss_rclo --out build/signoff/crossings.clamp_loop.ss_rclo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - clamp_loop
     - ff_rchi
     - 2026-12-26 03:00 UTC
     - ``signoff sim studies/crossings.toml clamp_loop --corner ff_rchi --out build/signoff/crossings.clamp_loop.ff_rchi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - wlbuf
     - ss_cold_hi
     - 2026-12-26 03:01 UTC
     - ``signoff sim studies/crossings.toml wlbuf --corner ss_cold_hi --out build/signoff/crossings.wlbuf.ss_cold_hi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - wlbuf
     - ff_hot_lo
     - 2026-12-26 03:01 UTC
     - ``signoff sim studies/crossings.toml wlbuf --corner ff_hot_lo --out build/signoff/crossings.wlbuf.ff_hot_lo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - wlbuf
     - ss_rclo
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml wlbuf --corner ss_rclo --out build/signoff/crossings.wlbuf.ss_rclo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - wlbuf
     - ff_rchi
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml wlbuf --corner ff_rchi --out build/signoff/crossings.wlbuf.ff_rchi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - testpad
     - ss_cold_hi
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml testpad --corner ss_cold_hi --out build/signoff/crossings.testpad.ss_cold_hi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - testpad
     - ff_hot_lo
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml testpad --corner ff_hot_lo --out build/signoff/crossings.testpad.ff_hot_lo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - testpad
     - ss_rclo
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml testpad --corner ss_rclo --out build/signoff/crossings.testpad.ss_rclo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - testpad
     - ff_rchi
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml testpad --corner ff_rchi --out build/signoff/crossings.testpad.ff_rchi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - margins_discharge
     - ss_cold_hi
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml margins_discharge --corner ss_cold_hi --schematic --out build/signoff/crossings.margins_discharge.ss_cold_hi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - schematics
     - 0
   * - margins_discharge
     - ff_hot_lo
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml margins_discharge --corner ff_hot_lo --schematic --out build/signoff/crossings.margins_discharge.ff_hot_lo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - schematics
     - 0
   * - margins_discharge
     - ss_rclo
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml margins_discharge --corner ss_rclo --schematic --out build/signoff/crossings.margins_discharge.ss_rclo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - schematics
     - 0
   * - margins_discharge
     - ff_rchi
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml margins_discharge --corner ff_rchi --schematic --out build/signoff/crossings.margins_discharge.ff_rchi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - schematics
     - 0
   * - dp0
     - ss_cold_hi
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml dp0 --corner ss_cold_hi --out build/signoff/crossings.dp0.ss_cold_hi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp0
     - ff_hot_lo
     - 2026-12-26 03:02 UTC
     - ``signoff sim studies/crossings.toml dp0 --corner ff_hot_lo --out build/signoff/crossings.dp0.ff_hot_lo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp0
     - ss_rclo
     - 2026-12-26 03:03 UTC
     - ``signoff sim studies/crossings.toml dp0 --corner ss_rclo --out build/signoff/crossings.dp0.ss_rclo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp0
     - ff_rchi
     - 2026-12-26 03:03 UTC
     - ``signoff sim studies/crossings.toml dp0 --corner ff_rchi --out build/signoff/crossings.dp0.ff_rchi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp1
     - ss_cold_hi
     - 2026-12-26 03:03 UTC
     - ``signoff sim studies/crossings.toml dp1 --corner ss_cold_hi --out build/signoff/crossings.dp1.ss_cold_hi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp1
     - ff_hot_lo
     - 2026-12-26 03:03 UTC
     - ``signoff sim studies/crossings.toml dp1 --corner ff_hot_lo --out build/signoff/crossings.dp1.ff_hot_lo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp1
     - ss_rclo
     - 2026-12-26 03:04 UTC
     - ``signoff sim studies/crossings.toml dp1 --corner ss_rclo --out build/signoff/crossings.dp1.ss_rclo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp1
     - ff_rchi
     - 2026-12-26 03:04 UTC
     - ``signoff sim studies/crossings.toml dp1 --corner ff_rchi --out build/signoff/crossings.dp1.ff_rchi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp16
     - ss_cold_hi
     - 2026-12-26 03:04 UTC
     - ``signoff sim studies/crossings.toml dp16 --corner ss_cold_hi --out build/signoff/crossings.dp16.ss_cold_hi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp16
     - ff_hot_lo
     - 2026-12-26 03:05 UTC
     - ``signoff sim studies/crossings.toml dp16 --corner ff_hot_lo --out build/signoff/crossings.dp16.ff_hot_lo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp16
     - ss_rclo
     - 2026-12-26 03:06 UTC
     - ``signoff sim studies/crossings.toml dp16 --corner ss_rclo --out build/signoff/crossings.dp16.ss_rclo``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
   * - dp16
     - ff_rchi
     - 2026-12-26 03:06 UTC
     - ``signoff sim studies/crossings.toml dp16 --corner ff_rchi --out build/signoff/crossings.dp16.ff_rchi``
     - uncommitted tree of 2026-12-26 on commit caad729
     - core extracted
     - 0
