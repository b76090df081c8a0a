Controller flops toggling on both clock edges
=============================================

Cause
-----

The first whole-column runs never finished a conversion. The controller's timer skipped and
repeated counts, and state flags rose on the falling clock edge. The same netlist counted correctly
with a 0.05 ns time step, so the fault was in the integration, not in the logic: ngspice's default
charge tolerance of 10 fC is larger than the whole charge of a flop's internal node (about 1 fF at
1.8 V), so its truncation-error control let one step of several nanoseconds jump a latch
transition, and the trapezoidal rule rang on the regenerating pair. A kit clock gate with a sharp
edge made it worse than the first netlist's weak AND gate had, which is why that netlist had looked
right in a short standalone run.

Fix
---

The column harness sets the charge tolerance to 1e-17 C (``.option method=gear maxord=2
chgtol=1e-17``), about 1 % of the charge on a flop's inner node, so the truncation-error control
resolves every latch transition, and second-order Gear damps the ringing. The clock is a plain
pulse with 5 ns edges.

Two cheaper cures were tried first and each held only at tt:

- Ten PWL points along each clock edge and ten over the 2 ns after it, with the trapezoidal rule.
  A whole-column dp1 run at tt counted 4 twice, but the timer of the first conversion of
  ``testwake`` fell from 3 to 2 on a falling edge and stopped, and that of ``dp0`` stopped in the
  blanked cycles (tt). Three or five points, or points on the rising edge only, mis-counted dp1.
- The same points with Gear. Every tt bench then counted right, but ``dp16`` failed at three of
  four other corners: at ss_cold the ``blank`` flop fell on the first falling edge of DIS, at
  ff_hot the wake-up flag set itself again during the first conversion, and at sf_cold a timer
  bit dropped on the DONE edge (63 read as 59).

The three failing ``dp16`` runs, cut at 35, 72 and 68 us, were repeated with the charge tolerance
lowered. At 1e-16 C, ss_cold counted right and ff_hot and sf_cold still failed. At 1e-17 C, with
the dense points or without them, all three counted right (64, 64 and 63 where the second
conversion followed as it should). Without the dense points the runs took 466 s, 1195 s and
1217 s of CPU time, against 584 s, 1384 s and 1424 s with them; the ss_cold span took about
300 s at the default tolerance. The harness keeps the tolerance and drops the points.

The charge tolerance was not enough at fs_cold
----------------------------------------------

In the CI run of 2026-12-25 on that harness the controller still lost its state in every
whole-column bench at fs_cold (``dp0`` at the second clock edge of the wake-up wait, ``dp1`` after
16 counts of it, ``dp8`` after 8, ``dp16`` after 30), once at tt (``function``: the timer of the
first read stepped from 3 to 0 instead of 4, so row 0 read COUNT 1) and once at ss_cold
(``pattern``: the first read never raised DONE).

A dump of every node of ``dp0`` at fs_cold showed the step: 1.6 to 1.9 ns into a rising clock edge,
with the clock gate's output and the flop's inner clock still low, one accepted step of 0.25 ns
took the ``wake`` flop's slave from 1.62 V to 0.18 V, and its output, data input and master with
it. Nothing in the circuit can pull that node down while the clock is low: over a step of 0.25 ns
a node of about 2 fF is held by only 8 uS, far less than the latch's own transconductance, so both
states of the latch solve the step's equations and Newton's iteration had landed in the wrong one.
The same dump showed fifteen inner nodes of the controller's cells (between series transistors)
sitting 0.1 to 0.2 V above VDD or 0.23 V below ground at 14.5 us. The kit's cell netlists give
each transistor its W and L and no junction areas, so a diffusion has neither junction
capacitance nor a diode to either rail, and such a node floats on its overlap capacitance alone.

Attempts, with what was run:

- Earlier, on the harness with the charge tolerance: the first 14.6 us of ``dp0`` at fs_cold with
  ``trtol=1`` in place of the default 7 kept the flop set (10755 time points against 5216, 278 s of
  CPU time against 146 s), and ``.option nobypass`` changed nothing. ``dp1`` at fs_cold to 24 us
  with ``trtol=1`` counted its wake-up wait on to 19 (649 s), and ``function`` at tt to 38.5 us read
  4 in its first read (49376 time points against 22930, 1080 s). At about twice the time points
  ``trtol=1`` would have taken the CI run from 113 minutes to some four hours.
- The first 14.6 us of ``dp0`` at fs_cold, where the flop flipped at 14.5019 us, was repeated with
  ``gmin=1e-10``, ``maxord=1``, ``trtol=3``, ``trtol=1``, ``reltol=1e-4``, ``chgtol=1e-18``,
  Sparse in place of KLU, ``pivrel`` 0.1 and 0.5, 1 ns clock edges, ``bypass=1`` and junction areas
  on the kit cells. Each of them kept the flop set; ``tmax=50n`` and the trapezoidal rule failed in
  other ways, and ``itl4`` and ``gshunt`` changed no time point. A single step that almost any change
  moves can't judge a cure, so the runs that follow count the events.
- The first 50 us of ``dp16`` at fs_cold (the wake-up wait and the start of the first conversion),
  counting every accepted step in which a flop's slave moved by more than 0.6 V while its inner clock
  stayed below 0.3 V and the reset was high: the harness as it stood, 5 such flips (five flops at
  one edge) and a conversion that stopped counting; with ``bypass=1`` 10; with 1 ns clock edges 17;
  with the reset net driven by an and2_4 in place of the and2_0, 4; with ``trtol=1`` 0, at 1608 s
  of CPU time against 518 s; with junction areas on the kit cells 3 (three flops at one edge); with
  junction areas and ``bypass=1`` 0; with junction areas and 1 ns edges 0. Every run with no flip
  counted on through the conversion.
- ``function`` at tt to 45 us, where row 0 had read 1: with junction areas, 0 flips and row 0 read
  4 (668 s of CPU time); with junction areas and ``bypass=1``, the same reads in 444 s.

Second fix
----------

``scripts/spice_netlist.py --junctions`` writes each kit cell that the controller uses under a
local name (``ja_`` and the kit's name) with the kit's transistors and an estimated junction on
every source and drain: the diffusion reaches 0.29 um beyond the gate, as on the project's own
schematics. The whole-column harness adds ``bypass=1``, which skips a device whose terminal
voltages moved less than the tolerances and took a third off the run time in the runs above. In
those runs junction areas gave fewer flips, not none: one of them still had one.

Result of the second fix
------------------------

In the CI run of 2026-12-25 on commit b7f1474 (``.ci/run`` on a clean clone, 8 cores, 76 minutes
against 113 before), every whole-column bench finished at every corner it runs at: ``function``
read all 16 rows right at tt, ``pattern`` all four reads at all five corners, ``testwake`` 4 and 4
at all five, and ``dp0``, ``dp1`` and ``dp16`` counted right at fs_cold, where they had given no
value. Two of the 40 conversions of the ``dp`` benches still went wrong, both on the falling clock edge
on which the comparator made its last decision, with VINT within 2 mV of VTH. Both were repeated
with the controller's nodes saved, and both repeats read the same:

- ``dp8`` at fs_cold, second conversion, read 48 (count_err 16): at 73.7745 us, 24 ns after the
  falling edge, one time step moved the slaves of timer bits 4 and 5 to their masters' values, so
  the timer went from 31 to 47.
- ``dp16`` at sf_cold, first conversion, read 57 (count_err 7): at 66.7833 us, 33 ns after the
  falling edge, one time step of 0.95 ns took the slaves of timer bits 1 and 2 and of ``run_q``
  from 1.62 V to 0.03 V, so the timer went from 63 to 57.

In both steps the gated clock was at 0 V and the inner clocks of those flops below 0.3 V, the reset was high and COMP
was still high (in ``dp16`` it fell 8 ns later), so nothing in the circuit drove those slaves: it is
the same fault in a new place, in the interval in which the comparator was deciding. Both rows
stand in ``signoff/pending`` with their figures.

Result of co-simulation
-----------------------

The whole-column benches no longer simulate the controller as transistors. They run the synthesised
netlist in Icarus through ngspice's d_cosim, on the kit's functional cell models, with an
``adc_bridge`` at VDD/2 on each input and a ``dac_bridge`` into one kit ``sky130_fd_sc_hd__buf_2``,
simulated as transistors, on each output (``scripts/cosim_netlist.py``). The logic then holds its
state by construction, and its timing is left to static timing. Only the ``power`` bench keeps the
transistor controller, at tt, and it must count 64 for its figure to stand.

In the runs of 2026-12-26 on the uncommitted tree, one bench at one corner at a time with the
machine fully loaded, every conversion of ``dp0``, ``dp1``, ``dp8`` and ``dp16`` counted within
one of 4 N at all five corners, ``dp8`` read 31 and 32 at fs_cold and ``dp16`` 63 and 64 at
sf_cold. ``dp16`` took 93 s at tt and at fs_cold against 23 minutes with the transistor controller,
and the ``power`` bench read 64 at tt in 14.7 minutes, the same count as co-simulated ``dp16``.

In the CI run of 2026-12-26 on commit 865e5cf (``.ci/run`` on a clean clone, 8 cores, 31 minutes),
on the extracted core, every count row was met at all five corners with a worst count error of
one, and the ``power`` bench counted 64 at tt.
