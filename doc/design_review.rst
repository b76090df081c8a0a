Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and the
kit's model cards, with hand calculations and no simulation. A second reading added cases 11 to 13.
Cases 14 to 17 came from a review of the first cut, which read its CI run and failure notes and
then the changed plan (co-simulated controller, drawn core, model bench, planted faults).
Each row names the run that now covers it; a row whose run is not built yet says so, and its item
stands in ``signoff/pending``. The bench results quoted are those of the CI run of 2026-12-25:
``.ci/run`` on a clean clone of commit b7f1474, schematic netlists, with the controller as
transistors. In that run two conversions (``dp8`` at fs_cold, ``dp16`` at sf_cold) read wrong
because the simulated controller's timer moved on a falling clock edge. Where a row cites the
co-simulated controller, the figures are those of the single-bench runs of 2026-12-26 in the
failure note on the controller's flops (section Result of co-simulation), which were made one bench
at one corner at a time, not by CI. Rows 14 to 17 also cite the CI run of 2026-12-26 on commit
865e5cf, on the extracted core with the controller co-simulated; its figures are in the README.
Rows 18 to 22 came from a review of the plan to draw every block, and row 23 from held-out runs that
read each conversion's crossing time beside its COUNT. They cite the CI run of 2026-12-26 on commit
79cd11c, in which the core, the mirror, the comparator, the integrator and wl_buf were drawn and
extracted; its figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A mirror on the long pfet_01v8 has a threshold near 1.1 V at ss and sf, 0 C. At 1.62 V the mirror
       input falls below the bitline, M1 leaves saturation and the clamp stops regulating.
     - serious
     - Mirror and cascodes on pfet_01v8_lvt, with the headroom window taken from the model cards at
       ss_cold and sf_cold. Steering switches are nMOS or lvt.
     - ``make margins`` gives the M1 and mirror margins at every corner (``doc/margins.rst``: least 247 mV for M1 at ss_cold,
       355 mV for the mirror output at fs_cold); sf_cold corner
   * - 2
     - With no current between conversions the clamp and mirror starve. At N = 1 one unit current needs
       1 to 2 us to recover against a PRE of 0.5 us, so dp1 and one-hot reads of a 1 read low.
     - serious
     - A keeper port draws one unit whenever the column is enabled and not in TEST. PRE is two cycles,
       the first four discharge cycles are blanked, and the first conversion after power-down waits
       32 cycles on the keeper alone.
     - ``dp0`` to ``dp16`` start from power-down (dp1 read 4 and 4 at every corner); ``function`` has a
       29-cycle idle gap (all 16 rows right at tt); ``clamp_loop`` runs with the keeper on and off
   * - 3
     - M_RD headroom is worst at ff_hot, where the lvt M3 sets the bitline lowest. A design with 50 mV of
       margin at ss_cold is in triode at ff_hot, and dp16 and the test pad read about 20 % low.
     - serious
     - The bitline window is set at ff_hot for M_RD and at ss_cold and sf_cold for M1 and the mirror.
     - ``make margins`` gives the M_RD margin at every corner (``doc/margins.rst``: least 241 mV, ff_hot); count and test-pad rows
       met at ff_hot
   * - 4
     - A class-A wl_buf on 0.9 uW slews for 0.3 to 0.6 us when 16 RWLs switch and loses 1.7 to
       5 counts at N = 16.
     - serious
     - The buffer's bias is raised during PRE (BOOST), PRE lasts two cycles, and VWLH must be within
       2 mV of its final value at INT start.
     - ``wlbuf`` prints ``settle_mv``; ``dp16``
   * - 5
     - The controller's flops alone cost 1.6 to 1.9 uW at 2 MHz, so 4 uW cannot be met.
     - major
     - Design target 6 uW against the 8 uW limit; the 4 uW stretch row stays printed.
     - ``power`` ``power_uw`` at tt (``dp16`` read 5.37 uW in the CI run, before the power bench
       took over the row)
   * - 6
     - The kit's sf is fast nMOS with slow pMOS, so the worst 6T write (slow nMOS, fast pMOS) ran at no
       corner, and one crossing of the specification's ranges was missing.
     - major
     - Corners sf_cold and fs_cold at 1.62 V and 0 C; crossings at ss, 0 C, 1.98 V and at ff,
       70 C, 1.62 V, and passives against transistors.
     - ``pattern`` met at fs_cold and sf_cold, and the block benches met there. ``make crossings``
       ran each block's shortest bench at the four crossings on 2026-12-26, with the core extracted,
       and every row was met (``doc/crossings.rst``; the worst count was 65 for 64, ``dp16`` at
       ff and 70 C with 1.62 V)
   * - 7
     - VTH at 0.65 V with C_INT at its low corner drives VINT to 1.21 V, beyond the mirror's output
       compliance at 1.62 V.
     - minor
     - VTH 0.55 to 0.60 V, full-scale swing 0.45 V, mirror output saturated to 1.2 V.
     - ``dp16`` at ss_cold (64 and 64), and 64 and 64 at the crossing of ss transistors with low
       passives (``doc/crossings.rst``)
   * - 8
     - Switching the discharge replica's M_SW kicks VWLH by about 60 mV and the count reads about
       0.2 low.
     - minor
     - The discharge replica conducts always; its drain is steered between DUMP and VINT.
     - ``dp0`` and ``dp1``, met at every corner
   * - 9
     - The systematic count budget summed to 1.61 counts, not 1.5.
     - minor
     - Mirror gain 0.4 % and cells against the replica 0.8 %; the lines sum to 1.46.
     - count rows, met at tt, ss_cold and ff_hot in the CI run. With the controller co-simulated,
       every conversion of ``dp0`` to ``dp16`` counted within one of 4 N at all five corners
   * - 10
     - A function bench of whole conversions takes minutes, and a mismatch bench of whole conversions
       adds thousands of cycles.
     - minor
     - The mismatch bench is a bias point with a short offset search, and the controller gates its clock
       in idle.
     - CI time of each landing: 76 minutes on 8 cores for ``.ci/run`` on a clean clone, 2026-12-25,
       against an aim of 30; the controller's 1127 transistors are 70 % of every whole-column run's
       devices, and its clock edges set most of the time points
   * - 11
     - The error rows have an upper limit only, so a signed error (a test-pad current 12.5 % low, a
       bitline falling 30 mV, a count 6 low) passes.
     - serious
     - Count error, test-pad error and bitline shift are magnitudes, taken before the worst of several
       cases is picked. The mismatch figure stays signed, because its sigma is used.
     - ``tests/test_meas.py`` (a count below the expected one) and ``tests/test_block_meas.py`` (a pad
       current and a bitline shift below the reference); ``tests/test_model_meas.py`` (a model count
       below 4 N and one above, in both orders); ``model_err`` and ``model_lin`` met (0 and 0) in the
       CI run of 2026-12-26 on commit c18bb67
   * - 12
     - TEST with A = 0 starves the clamp and mirror as power-down does, but the first conversion after
       TEST, or right after reset with PD low, skipped the wake-up wait.
     - serious
     - The controller owes a wake-up wait after reset, power-down and TEST, and clears it only when a
       whole wait has run.
     - ``testwake`` (own row ``wake_after_test``), 4 and 4 at every corner; ``testmode`` (own rows
       ``test_mode_*``, N = 16 after TEST); the ``logic`` bench's conversions after reset, power-down
       and TEST, each checked for the 32 wake cycles; all met in the CI runs of 2026-12-26 on commits
       5ed2b1b and c18bb67
   * - 13
     - During INT the discharge replica drains one unit into DUMP, so a sink-only DUMP falls to ground,
       the replica leaves saturation, and nearly a count is lost when DIS starts.
     - serious
     - DUMP holds its level for net currents from one unit sourced to 17 units sunk.
       DUMP is a diode-connected nFET fed by two unit pMOS sources.
     - ``dp1`` met at every corner, ``dp8`` and ``dp16`` as row 9; ``make margins`` prints the
       replica's V_DS - V_DSAT as DIS starts at every corner (``doc/margins.rst``)
   * - 14
     - Simulated as 1127 kit transistors, the controller's flops lost their state within one accepted
       ngspice step at fs_cold and sf_cold, even with a charge tolerance of 1e-17 C and junction areas
       (dp8 read 48 and dp16 read 57). The controller also made CI take 76 to 85 minutes against the
       30 aimed at.
     - serious
     - The whole-column benches run the synthesised controller netlist in Icarus through d_cosim, and
       each of its outputs drives a kit output buffer simulated as transistors. A separate power bench
       keeps the controller as transistors at tt and fails unless its conversion counts 64. Static
       timing in the flow closes the controller's own timing.
     - Count rows at every corner: with the controller co-simulated, every conversion of ``dp0`` to
       ``dp16`` counted within one of 4 N at all five corners (``dp8`` 31 and 32 at fs_cold, ``dp16``
       63 and 64 at sf_cold). In the CI run of 2026-12-26 on commit 865e5cf, on the extracted core,
       every count row was met at all five corners (worst count error 1) and the ``power`` bench
       counted 64 at tt
   * - 15
     - When the core's layout key is set, the benches reach into the core by schematic name (Q and QB
       of each cell, @m device values). The extracted nets are renamed, so the latches start between
       states and the device probes void every run at every corner.
     - serious
     - Every bench writes its weights through the write port and reads no inner node of the core.
       Device margins come from schematic runs of ``make margins``, and every bench runs once on the
       extracted netlist before the key lands.
     - ``make margins`` reads the device margins on the schematics at every corner
       (``doc/margins.rst``). The benches ran on the extracted core at the four crossings
       (``doc/crossings.rst``) and in the CI run of 2026-12-26 on commit 865e5cf, where every row
       but the unbuilt model, logic and flow rows was met
   * - 16
     - A circuit fault planted in a schematic inside the drawn core changes only the netlist that LVS
       compares. The benches simulate the unchanged extraction, so such a fault is never caught.
     - major
     - Circuit faults are planted outside the core, in wl_buf (its loop bench) and in the mirror's
       gain (the model). The layout fault goes into ``layout/core.tcl`` and is caught by DRC or LVS.
       Each patch is checked to change the netlist that its row simulates.
     - The faults checks of ``signoff run`` caught both in the CI run of 2026-12-26 on commit 865e5cf. A wrong-polarity boost switch in
       wl_buf (row ``wlbuf_settle``) and a source contact left out of the core's discharge strings
       (LVS) are planted. The mirror gain slip (output device 5 % wider) moved the model's sweep at
       tt to 3 counts off 4 N (``model_lin``) in a run of the model bench on a patched copy,
       2026-12-26; it is the circuit fault that moves a figure of the model. The faults checks of the
       CI runs of 2026-12-26 on commits 5ed2b1b and c18bb67 caught all three of the column's faults
   * - 17
     - The controller's transistor power run is a critical path of about 23 minutes, and the
       configurations ran one after the other, so the remaining benches had to fit in about
       160 core-minutes. That needs the co-simulated controller to be at least 3.5 times faster than
       the transistor one.
     - major
     - ``dp16`` is timed co-simulated at tt and fs_cold before the rest is converted. The power bench
       stops at the first DONE and averages from the end of the wake-up wait, which covers the same
       phases as START to DONE. The configurations run side by side.
     - CI time of each landing: 31 minutes in the CI run of 2026-12-26 on commit 865e5cf, against 76
       and 85 minutes with the controller as transistors. The ``power`` bench starts only after the
       mismatch samples and is the last to finish. Co-simulated, ``dp16``
       took 93 s at tt and at fs_cold against 23 minutes, and the ``power`` bench took 14.7 minutes
   * - 18
     - Once mirror and wl_buf carry layout keys, faults that patch only their schematics change only
       what LVS reads. ``model_lin`` and ``wlbuf_settle`` then simulate unchanged extractions and
       pass, so the faults check fails.
     - serious
     - A circuit fault in a drawn block patches its drawing script and its schematic together, and
       its build (``make netlists layout``) remakes both netlist and GDS. The mirror fault draws
       MMO's two fingers 6.3 um wide and gives the schematic W = 12.6 um. The wl_buf fault wires
       M_BSW's gate to BOOST in both.
     - The faults check of ``signoff/firca.toml`` in the CI run on commit 79cd11c. Each patch was applied
       to a copy of the project and rebuilt there: the mirror's extraction held MMO as 6.3 + 6.3 um
       with LVS matching, and wl_buf's held M_BSW's gate on BOOST, with LVS matching and
       ``settle_mv`` 9.67 mV at tt against 0.12 mV unpatched
   * - 19
     - The rows first planned for the mirror (test pad) and the bias block (bitline shift) are
       operating points after a write transient. A capacitance-only extraction changes no operating
       point, so both rows would pass for any layout that matches LVS.
     - serious
     - Every block configuration's row is a transient whole-column run: mirror and integrator
       ``dp16``, comparator ``dp1``; wl_buf keeps its loop gain, an AC analysis where the
       extracted capacitance acts. The rows of bias (``testwake``), wl_driver (``dp8``) and
       write_driver (``pattern``) come with their drawings.
     - Rows of ``signoff/mirror.toml``, ``comparator.toml``, ``integrator.toml`` and
       ``wl_buf.toml`` at every corner in the CI run on commit 79cd11c. The bias, wl_driver and
       write_driver rows are not built yet and stand in ``signoff/pending``
   * - 20
     - The cells sit in 16 of the core's 35 rows, so sixteen drivers each in its cell's row form ten
       groups, and supply and VWLH tracks that join only through drivers open in ten places.
     - serious
     - Every core row gets a 3.8 um slot on the RWL edge: a driver in a cell's row and a filler that
       carries only the tracks in every other row.
     - Not built yet: the drivers and the column assembly stand in ``signoff/pending``
       (``wl_driver_layout``, ``column_layout``)
   * - 21
     - C_INT is five 27.42 um units. A square array needs four (VINT then peaks above what the mirror
       output holds at 1.62 V) or nine, and either fails LVS on size.
     - major
     - The five units of the schematic, placed 3 + 2 at the clamp's end of the column; the switches
       take the sixth place.
     - LVS of ``signoff/integrator.toml`` in the CI run on commit 79cd11c (the five units merge into the
       schematic's m = 5 capacitor); ``integrator_count_err_dp16`` at every corner
   * - 22
     - The block configurations have no netlist to run or match if they list only their own block,
       and an LVS schematic of firca_analog with the estimated loads would fail on ideal capacitors.
     - major
     - Each block configuration lists only its own block, with its layout, and its decks include
       every other leaf's schematic (``benches/leaf_schematics.inc``), as the core's deck does, so
       it checks no other layout. Listing the other leaves without layouts, as first planned, made
       signoff judge each row on the schematic and fail it (failure note 'Block configurations
       judged on the schematic'). firca_analog's LVS schematic without the estimated loads comes
       with the column assembly.
     - LVS and rows of every block configuration in the CI run on commit 79cd11c. firca_analog's LVS
       schematic is not built yet (``column_layout`` in ``signoff/pending``)
   * - 23
     - At ngspice's default tolerance the co-simulated comparator decided up to 4 mV (0.65 count) of
       overdrive the wrong way, so the count rows carried a count of numerical noise.
     - serious
     - The co-simulated decks run at ``reltol=3e-4``, the cheapest of six settings that read every
       repeated conversion as its rounded crossing (failure note 'Co-simulated column counting one
       low'). Each whole-column bench prints the unrounded count of every conversion, its worst
       distance from 4 N and ``rounding_misses``.
     - ``rounding_misses`` of every whole-column bench at every corner in the CI run on commit 79cd11c,
       and the single-bench runs of 2026-12-26 at tt, sf_cold and fs_cold on the extracted signal
       path; the unrounded counts per corner are in the datasheet
