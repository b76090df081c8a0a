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

Every figure below comes from one run: `.ci/run` on a clean clone of commit 5ed2b1b, 2026-12-26,
with HOME an empty folder, on 8 cores, which ended `SIGNOFF PASS` on both `signoff/firca.toml` and
`signoff/core.toml`. That run took 30.3 minutes. After it the side configuration starts at the
lowest priority once the column's power bench has started, and `.ci/run` on a clean clone of
commit c18bb67 took 26.4 minutes, ended `SIGNOFF PASS` on both again, and printed the same table
of figures. "Extracted core" means the core's Magic extraction
(capacitance only) with every other block as its schematic, junction areas and estimated wire
loads; signoff prints such a row as "met on the schematic". "all" means tt, ss_cold, ff_hot,
sf_cold and fs_cold. `doc/datasheet.md` gives the results with their plots, the timing and the
open items.

| row | limit | worst (corner) | corners run | view | status |
|---|---|---|---|---|---|
| count_err_dp0 | at most 2 counts | 0 | all | extracted core | met |
| count_err_dp1 | at most 2 counts | 1 (fs_cold, first conversion read 5) | all | extracted core | met |
| count_err_dp8 | at most 2 counts | 1 (sf_cold, first conversion read 31) | all | extracted core | met |
| count_err_dp16 | at most 2 counts | 1 (ff_hot 65 and 64, sf_cold 63 and 63) | all | extracted core | met |
| bl_shift | at most 10 mV | 1.89 mV (ff_hot) | all | extracted core | met |
| bl_shift_stretch | at most 3 mV | 1.89 mV (ff_hot) | all | extracted core | met (stretch) |
| core_bl_shift (`signoff/core.toml`) | at most 10 mV | 1.89 mV (ff_hot) | all | extracted core alone | met |
| clamp_pm_dp1 | at least 45 deg | 81.5 deg (fs_cold) | all | extracted core | met |
| clamp_pm_dp16 | at least 45 deg | 89.5 deg (fs_cold) | all | extracted core | met |
| wlbuf_pm | at least 45 deg | 93.7 deg (ff_hot) | all | extracted core | met |
| wlbuf_settle | at most 2 mV | 0.64 mV (fs_cold) | all | extracted core | met |
| testpad_err | at most 5 % | 1.19 % (ff_hot) | all | extracted core | met |
| fs_sigma | sigma at most 2 counts | 1.03 counts | tt, 50 samples | extracted core | met |
| power | at most 8 uW | 5.38 uW | tt | extracted core, controller as transistors | met |
| power_stretch | at most 4 uW | 5.38 uW | tt | as above | missed (stretch) |
| function_tt | 0 rows | 0 | tt | extracted core | met |
| function_corners | 0 rows | 0 | all | extracted core | met |
| model_err | at most 1 count | 0 | tt | model against extracted core | met |
| model_lin | at most 2 counts | 0 | tt | model | met |
| logic_failures | 0 | 0 | none | controller with the model, RTL and netlist | met |
| logic_unknown | 0 | 0 | none | as above | met |
| flow_violations | 0 | 0 | slow and fast | routed controller | met |
| setup_slack | at least 0 ns | 3.58 ns | slow and fast, 5 % derate | routed controller | met |
| hold_slack | at least 0 ns | 0.243 ns | slow and fast, 5 % derate | routed controller | met |
| wake_after_test | at most 2 counts | 1 (fs_cold, second conversion read 5) | all | extracted core | met |
| test_mode_pad | at most 5 % | 1.49 % (sf_cold) | all | extracted core | met |
| test_mode_outputs | 0 bits | 0 | all | extracted core | met |
| test_mode_count | at most 2 counts | 1 (ff_hot 65, sf_cold 63) | all | extracted core | met |

The core measures 32.7 um by 152.5 um (4988 um2), with zero DRC errors in the kit's KLayout deck and
Magic's full rules and an LVS match in the same run; its picture is `doc/core_layout.png`. All four
planted faults were caught: a wrong-polarity boost switch in wl_buf by `wlbuf_settle`, a mirror
output device 5 % wider by `model_lin`, a three-cycle blank in the controller by `logic_failures`,
and a source contact left out of the core's discharge strings by LVS.

The count errors of one are within what the co-simulated comparator's simulation allows (failure
note 'Co-simulated column counting one low'). `make sweep` ran the model at every corner on commit
b37d0c3 (`doc/sweep.rst`): it counted 4 N at all 17 dot products at every corner and lay within
one count of the transistors. Device margins V_DS - V_DSAT come from `make margins` on the
schematics (`doc/margins.rst`), and the crossings of process, supply and passives from
`make crossings` (`doc/crossings.rst`, every row met). `signoff/pending` is empty.

## Set-up

The project needs the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice with
d_cosim, Icarus Verilog, Yosys with `read_slang`, Magic, Netgen, KLayout, Python 3 with pytest, and
`signoff`, the sign-off command that judges every row of the specification (`signoff help`
describes it). Two commands cover normal use:

```
make convert    # build everything, run the dp8 bench at tt (two conversions, about a minute) and print COUNT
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
| `layout/` | `draw.tcl`, the drawing procedures that every block script sources, `core.tcl` and the other block scripts, and `plot_layout.py`, which draws a block's picture |
| `rtl/` | the controller in SystemVerilog; `make` synthesises it to kit cells and writes its transistor and co-simulation views |
| `benches/` | ngspice decks, one per row bench, and the logic testbenches; `make_decks.py` types out the whole-column decks |
| `meas/` | measurements run after the decks, with tests in `tests/` |
| `signoff/` | the sign-off configurations (`firca.toml`, `core.toml`), their copies of the locked limits, and `pending` |
| `studies/` | configurations run outside CI: margins on the schematics and the crossings |
| `mk/` | make rules of the layout, the flow, the margins, the crossings, the sweep and the plots |
| `model/` | the real-number model `firca_col.sv`, and `bench.py`, the model bench that measures its parameters |
| `flow/` | the controller's OpenROAD configuration, constraints and `run.sh` |
| `doc/` | the datasheet, the design review, margins, crossings, the model sweep, plots and a note on each design failure met |
