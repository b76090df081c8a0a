# FIRCA

FIRCA is a compute-in-memory column macro on SKY130 (sky130A, 1.8 V devices) for an always-on
inference accelerator. Sixteen 8T bitcells hold binary weights, sixteen read wordlines carry binary
activations, and the column returns a 7-bit COUNT equal to four times their dot product, with DONE.
A regulated-cascode clamp holds the read bitline still while the summed cell current changes
sixteenfold, a wide-swing cascode mirror copies that current onto an integrating capacitor for four
clocks, and a replica read port discharges the capacitor at one unit current while the controller
counts clocks. Cell current and capacitance cancel, so only the match of cells, replica and mirror
sets the result.

## Block diagram

```
 IBIAS --> bias replica (core) -- VWL --> wl_buf -- VWLH --+--> wl_driver x16 -- RWL[15:0]
           bias: PMOS line VBP                             +--> keeper port on RBL
                                                           +--> discharge replica gates
 A[15:0] ------------------------------------------------------> wl_driver x16
 WWL[15:0], WD, WE --> write_driver -- WBL/WBLB --> 16 x bitcell + keeper -- RBL --> clamp -- MI --> mirror
                                                                                                    | MO
              integrator: C_INT, HOLD to VTH, MO to VINT / DUMP / ATEST, replica drain REPD <-------+
 VTH ---------> comparator (StrongARM) <-- VINT
 CLK, RST_N, START, PD, TEST, COMP --> firca_ctrl (kit cells) --> COUNT[6:0], DONE, switch controls

 drawn in Magic: the core (16 bitcells, 2 edge dummies, keeper, bias replica, 15 discharge units, clamp),
 mirror, comparator, integrator and wl_buf; bias, wl_driver and write_driver are still schematics
```

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 79cd11c, 2026-12-26,
with HOME an empty folder, on 8 cores, which ended `SIGNOFF PASS` on all six configurations. In it
the core, the mirror, the comparator, the integrator and wl_buf were drawn and simulated as their
Magic extractions (capacitance only); bias, wl_driver and write_driver were their schematics with
junction areas, and the wires between blocks estimated loads. That view is called "extracted
signal path" below, and signoff prints its rows as "met on the schematic" because three blocks are
not drawn yet. A block's own configuration extracts only that block and takes every other block,
the core included, as its schematic. "all" means tt, ss_cold, ff_hot, sf_cold and fs_cold.
`doc/datasheet.md` gives the results with their plots, the timing and the open items.

| row | limit | worst (corner) | corners run | view | status |
|---|---|---|---|---|---|
| count_err_dp0 | at most 2 counts | 0 | all | extracted signal path | met |
| count_err_dp1 | at most 2 counts | 0 | all | extracted signal path | met |
| count_err_dp8 | at most 2 counts | 0 | all | extracted signal path | met |
| count_err_dp16 | at most 2 counts | 1 (sf_cold, 63 and 63, unrounded 63.09 and 63.11) | all | extracted signal path | met |
| bl_shift | at most 10 mV | 1.89 mV (ff_hot) | all | extracted signal path | met |
| bl_shift_stretch | at most 3 mV | 1.89 mV (ff_hot) | all | extracted signal path | met (stretch) |
| clamp_pm_dp1 | at least 45 deg | 81.5 deg (fs_cold) | all | extracted signal path | met |
| clamp_pm_dp16 | at least 45 deg | 89.5 deg (fs_cold) | all | extracted signal path | met |
| wlbuf_pm | at least 45 deg | 92.4 deg (ff_hot) | all | extracted signal path | met |
| wlbuf_settle | at most 2 mV | 0.66 mV (fs_cold) | all | extracted signal path | met |
| testpad_err | at most 5 % | 1.20 % (ff_hot) | all | extracted signal path | met |
| fs_sigma | sigma at most 2 counts | 0.97 counts | tt, 50 samples | extracted signal path | met |
| power | at most 8 uW | 5.59 uW | tt | extracted signal path, controller as transistors | met |
| power_stretch | at most 4 uW | 5.59 uW | tt | as above | missed (stretch) |
| function_tt | 0 rows | 0 | tt | extracted signal path | met |
| function_corners | 0 rows | 0 | all | extracted signal path | met |
| model_err | at most 1 count | 0 | tt | model against extracted signal path | met |
| model_lin | at most 2 counts | 0 | tt | model | met |
| logic_failures | 0 | 0 | none | controller with the model, RTL and netlist | met |
| logic_unknown | 0 | 0 | none | as above | met |
| flow_violations | 0 | 0 | slow and fast | routed controller | met |
| setup_slack | at least 0 ns | 3.58 ns | slow and fast, 5 % derate | routed controller | met |
| hold_slack | at least 0 ns | 0.243 ns | slow and fast, 5 % derate | routed controller | met |
| wake_after_test | at most 2 counts | 0 | all | extracted signal path | met |
| test_mode_pad | at most 5 % | 1.20 % (ff_hot) | all | extracted signal path | met |
| test_mode_outputs | 0 bits | 0 | all | extracted signal path | met |
| test_mode_count | at most 2 counts | 1 (sf_cold, 63, unrounded 63.08) | all | extracted signal path | met |
| core_bl_shift (`core.toml`) | at most 10 mV | 1.89 mV (ff_hot) | all | core extracted alone | met |
| mirror_count_err_dp16 (`mirror.toml`) | at most 2 counts | 1 (sf_cold and fs_cold) | all | mirror extracted alone | met |
| comparator_count_err_dp1 (`comparator.toml`) | at most 2 counts | 0 | all | comparator extracted alone | met |
| integrator_count_err_dp16 (`integrator.toml`) | at most 2 counts | 1 (sf_cold and fs_cold) | all | integrator extracted alone | met |
| wlbuf_pm (`wl_buf.toml`) | at least 45 deg | 93.9 deg (sf_cold) | all | wl_buf extracted alone | met |

Each drawn block had zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS
match in its own configuration in the same run:

| block | size | area | picture |
|---|---|---|---|
| core | 32.7 um x 152.5 um | 4988 um2 | `doc/core_layout.png` |
| mirror | 63.1 um x 41.6 um | 2625 um2 | `doc/mirror_layout.png` |
| comparator | 20.7 um x 44.3 um | 916 um2 | `doc/comparator_layout.png` |
| integrator | 90.2 um x 57.8 um | 5218 um2 | `doc/integrator_layout.png` |
| wl_buf | 69.2 um x 29.1 um | 2013 um2 | `doc/wl_buf_layout.png` |

All four planted faults were caught: a wrong-polarity boost switch in wl_buf, drawn and in its
schematic, by `wlbuf_settle`; a mirror output device drawn and netlisted 5 % wider by `model_lin`;
a three-cycle blank in the controller by `logic_failures`; and a source contact left out of the
core's discharge strings by LVS.

Every whole-column bench prints each conversion's unrounded count (VINT's crossing of VTH in clock
cycles) beside its COUNT. The co-simulated decks run at reltol=3e-4, at which the comparator's
decisions follow the waveforms (failure note 'Co-simulated column counting one low'). Of the
conversions of the run, all but three read their rounded crossing; the three, in the mirror's and
the integrator's own configurations at fs_cold, crossed 0.09 to 0.10 count past the rounding point
and read one low, as the comparator's offset decides there. `make sweep` ran the model at every
corner on commit b37d0c3 (`doc/sweep.rst`). Device margins V_DS - V_DSAT come from `make margins` on
the schematics (`doc/margins.rst`), and the crossings of process, supply and passives from
`make crossings` (`doc/crossings.rst`); neither was rerun on the extracted blocks. `signoff/pending`
lists the three blocks that are not drawn yet and the assembly of the column.

The run took 76.5 minutes, far over the 30 that CI aims at, and a single ngspice run outside CI
shared the machine for its first ten minutes. The column's configuration is the critical path: its
benches before the power bench took 33.7 minutes on 8 cores (the 50 mismatch samples 3 to 4 minutes
each), the power bench, one ngspice run of the controller as transistors, took 37.5 minutes, and
the planted faults 5.3 minutes after it. The five block configurations ran beside the power bench
at the lowest priority and finished first (wl_buf 18 minutes after the power bench started, the
mirror 37 minutes after, just before the power bench ended). An earlier CI run on commit 6dca982, with the same benches for the column, took 64.6
minutes with the power bench at 29.8. The same power bench on commit 049147f, whose circuit is that
of the previous landing, took 31 minutes on this machine beside other runs, against 15.4 minutes in
the CI run on commit c18bb67, so these decks run about twice as slowly here.

## Set-up

The project needs the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice with
d_cosim, Icarus Verilog, Yosys with `read_slang`, Magic, Netgen, KLayout, Python 3 with pytest, and
`signoff`, the sign-off command that judges every row of the specification (`signoff help`
describes it). Two commands cover normal use:

```
make convert    # build everything, run the dp8 bench at tt (two conversions, a few minutes) and print COUNT
make test       # Python and Icarus tests, then signoff run on every configuration in signoff/
```

Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. While rows or parts are still
open, a run ends `SIGNOFF OPEN`, and `signoff/pending` lists each open item with its reason.
`make sim BENCH=dp16 CORNER=ss_cold` runs one bench at one corner, and `make sim BENCH=power` runs
the power bench at tt. `make layout` draws every drawn block, `make layout-plot` makes their pictures in
`doc/`, and `make flow` takes the controller through
the stock OpenROAD flow. These make targets run outside CI and record their results in `doc/`:
`make margins` (`doc/margins.rst`), `make crossings` (`doc/crossings.rst`), `make sweep` (the model
over all 17 dot products at every corner, `doc/sweep.rst`) and `make plots` (the datasheet's
plots, after `make sweep`). `scripts/schematic_png.sh` exports the schematic pictures; it needs
xvfb-run and Pillow, which CI does not install.

The user guide, with the timing of a conversion and a write, the test mode, the results over
corners and the plots, is `doc/datasheet.md`.

## Ports

| port | direction | level | use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog, array and logic |
| IBIAS | in | 100 nA into the pin | unit current, sunk by the diode-connected replica port |
| VTH | in | 0.55 to 0.60 V | integrator reset level and comparator threshold |
| ATEST | analog | held at 0.9 V by the tester | mirrored column current while TEST is high |
| CLK | in | 2 MHz | conversion clock |
| RST_N | in | low active | asynchronous controller reset |
| START | in | sampled on CLK rising | starts a conversion when idle |
| PD | in | high = power-down | every bias off, weights kept |
| TEST | in | high = test mode | column current to ATEST, unit current out of VTH |
| A[15:0] | in | 1.8 V | activations, held from START until DONE |
| WWL[15:0], WD, WE | in | 1.8 V | write row i with WD while WE and WWL[i] are high, when not converting |
| COUNT[6:0], DONE | out | 1.8 V | result, valid while DONE is high |

## Operation

A conversion runs PRE (2 cycles), INT (4 cycles) and DIS. In PRE the wordlines of active rows rise,
the mirror output runs into a local DUMP node and VINT is held at VTH. INT steers the mirror output
onto C_INT (7.6 pF) for four cycles. DIS drops the wordlines and steers the always-conducting
discharge replica onto VINT. The comparator decides on every falling clock edge, the counter ignores
the first four cycles (the keeper's charge) and then counts until VINT falls through VTH, so COUNT
is 4N. A trip while blanked gives 0, and no trip ends at 127. DONE and COUNT hold until the next
START. The first conversion after reset, power-down or TEST first waits 32 cycles with only the
keeper on, so the clamp and mirror recover before PRE.

With TEST high the keeper is off, the wordlines follow A, the mirror output goes to ATEST and the
discharge replica sinks one unit out of VTH, so a tester reads both currents. COUNT and DONE are 0.
TEST, PD or RST_N in the middle of a conversion abort it.

## How the benches simulate the column

Five blocks are drawn, each by its own Magic Tcl script in `layout/` that sources the shared
drawing procedures of `layout/draw.tcl`: the core, the mirror, the comparator, the integrator and
wl_buf. Each is extracted by Magic with capacitance only. Every bench of `signoff/firca.toml`
simulates those five extractions, with bias, wl_driver and write_driver as their xschem schematics
(junction areas) and the wires between blocks as estimated loads (`cells/levels.py`), so a figure
marked "extracted signal path" below comes from that view. Each drawn block also has a
configuration of its own (`signoff/core.toml`, `mirror.toml`, `comparator.toml`, `integrator.toml`,
`wl_buf.toml`), which checks its DRC, LVS and extraction and holds one row with only that block
extracted and every other block as its schematic. No bench reads a node inside a drawn block; the
block benches write their weights through WWL, WD and WE (`benches/write_rows.inc`), and each of their
analyses starts from the end of that write transient (ngspice's `optran`), because a plain
operating point leaves the latches between states. signoff notes this for each block bench as an
operating point that converged only by the transient fallback.

The controller is represented in two ways. The whole-column benches (dp0, dp1, dp8, dp16, pattern,
function, testwake, testmode and the model bench's conversions) co-simulate the synthesised netlist `build/firca_ctrl.v` in Icarus through
ngspice's d_cosim, on the kit's functional cell models. An `adc_bridge` at VDD/2 takes each input,
COMP included, and a `dac_bridge` at the corner's VDD drives each output into one kit
`sky130_fd_sc_hd__buf_2` simulated as transistors, so every switch line and output pin has a real
driver and its real load (`scripts/cosim_netlist.py` writes this view). The power bench runs dp16's
stimulus to the first DONE with the controller as the kit's transistors, with estimated junction
areas, so the power row counts the logic and its clock, and it fails unless that conversion counts
64. The controller's timing is left to static timing; the co-simulation does not model gate delays.

COMP changes between clock edges. The comparator is strobed on each falling edge of CLK
(STROBE = ~CLK & dis_q), and its SR latch holds the decision until the next strobe, so COMP moves
only in the half cycle after a falling edge. It feeds the next-state logic of the phase flops and
the counter directly, and those flops sample it on the next rising edge of the gated clock, half a
period after the strobe. The flow times this as an input delay against the falling edge (50 ns at
most, 1 ns at least, in `flow/constraint.sdc`). The 50 ns covers the strobe's few gates and the
comparator's decision with a wide margin, and setup still has about 197 ns to spare. Hold is met by
about half a period, because COMP cannot move again until the strobe after the capturing edge.

The controller's own timing is closed by `flow/run.sh`, the `flow` bench: the stock OpenROAD flow
on sky130hd with the slow and fast corners and a 5 % derate. The clock gate (the kit's
`dlclkp_4`), the asynchronous clear from RST_N, PD and TEST, and the wake-pending flag that it sets
are all timed there, with recovery and removal checks. The `logic` bench runs the controller inside
the real-number model (`model/firca_col.sv`) in Icarus, checks every conversion and sequence
against what its comparator saw, and runs the reset test on the RTL and on the synthesised netlist.

## Files

| folder | content |
|---|---|
| `cells/` | leaf cells as xschem schematics, `core.spice` and `firca_col.spice` typed out by `levels.py` |
| `layout/` | `draw.tcl`, the drawing procedures that every block script sources, one script for each drawn block (`core.tcl`, `mirror.tcl`, `comparator.tcl`, `integrator.tcl`, `wl_buf.tcl`), and `plot_layout.py`, which draws a block's picture |
| `rtl/` | the controller in SystemVerilog; `make` synthesises it to kit cells and writes its transistor and co-simulation views |
| `benches/` | ngspice decks, one per row bench, and the logic testbenches; `make_decks.py` types out the whole-column decks |
| `meas/` | measurements run after the decks, with tests in `tests/` |
| `signoff/` | the sign-off configurations (`firca.toml` for the column, and `core.toml`, `mirror.toml`, `comparator.toml`, `integrator.toml`, `wl_buf.toml` for the drawn blocks), their copies of the locked limits, and `pending` |
| `studies/` | configurations run outside CI: margins on the schematics and the crossings |
| `mk/` | make rules of the layout, the flow, the margins, the crossings, the sweep and the plots |
| `model/` | the real-number model `firca_col.sv`, and `bench.py`, the model bench that measures its parameters |
| `flow/` | the controller's OpenROAD configuration, constraints and `run.sh` |
| `doc/` | the datasheet, the design review, margins, crossings, the model sweep, plots and a note on each design failure met |
