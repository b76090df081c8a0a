# FIRCA compute-in-memory column

FIRCA is one compute-in-memory column for an always-on inference accelerator, on SKY130 (sky130A,
1.8 V devices). It stores sixteen binary weights, takes sixteen binary activations on its read
wordlines, and returns a 7-bit COUNT equal to four times their dot product N, the number of rows
where weight and activation are both 1. A conversion takes 11 + 4N clock cycles at 2 MHz and the
column draws 5.59 uW at N = 16.

Each active cell sinks one unit current from the read bitline (RBL). A regulated-cascode clamp holds
RBL within 1.9 mV while that current changes sixteenfold, a wide-swing cascode mirror copies it
onto an integrating capacitor for four clocks, and a replica read port discharges the capacitor at
one unit current while the controller counts clocks. Cell current and capacitance cancel, so the
count rests on the match of cells, replica and mirror.

## Using FIRCA

1. Apply VDD, the bias current IBIAS (100 nA into the pin) and the threshold VTH (0.60 V), and hold
   PD high and RST_N low while the supply settles.
2. Release RST_N and write the weights, one row per cycle, while PD is still high (see Writing
   weights). Weights are kept through power-down.
3. Drop PD, set the activations A[15:0], and pulse START for one clock cycle.
4. Read COUNT once DONE is high. The first conversion after reset, power-down or TEST takes 32
   more cycles, because the column first wakes with only its keeper current on.
5. Change A while DONE is high, and pulse START for the next conversion.

## Ports

| port | direction | level | use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog, array and logic |
| IBIAS | in | 100 nA into the pin | unit current, sunk by the diode-connected replica port |
| VTH | in | 0.55 to 0.60 V | integrator reset level and comparator threshold; sinks one unit current in TEST |
| ATEST | analog | held at 0.9 V by the tester | mirrored column current while TEST is high |
| CLK | in | 2 MHz, 1.8 V | conversion clock |
| RST_N | in | low active | asynchronous controller reset |
| START | in | sampled on CLK rising | starts a conversion when idle; ignored while busy |
| PD | in | high = power-down | bias, buffer, keeper, clamp, mirror and comparator off; weights kept |
| TEST | in | high = test mode | column current to ATEST, unit current out of VTH |
| A[15:0] | in | 1.8 V | activations, held from START until DONE |
| WWL[15:0], WD, WE | in | 1.8 V | write row i with WD while WE and WWL[i] are high, when not converting |
| COUNT[6:0], DONE | out | 1.8 V | result, valid while DONE is high |

## Operating conditions

| quantity | minimum | typical | maximum |
|---|---|---|---|
| VDD | 1.62 V | 1.80 V | 1.98 V |
| temperature | 0 C | 27 C | 70 C |
| IBIAS | | 100 nA | |
| VTH | 0.55 V | 0.60 V | 0.60 V |
| CLK frequency | | 2 MHz | |
| ATEST level in TEST | | 0.9 V | |

Every figure below was simulated at the five corners of the next table. The kit's Liberty for the
controller's flow has no views at 1.62 or 1.98 V, so the flow times the controller at ss, 1.60 V,
100 C and at ff, 1.95 V, -40 C, which lie outside the column's range on both sides.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 0 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |
| sf_cold | sf | 1.62 V | 0 C | typical |
| fs_cold | fs | 1.62 V | 0 C | typical |

## Conversion timing

Cycles count from the rising CLK edge that samples START high.

| phase | cycles | what happens |
|---|---|---|
| wake | 32, first conversion after reset, PD or TEST only | wordlines low, keeper on, clamp and mirror recover |
| PRE | 2 | wordlines of active rows rise, mirror output into DUMP, VINT held at VTH |
| INT | 4 | mirror output onto C_INT |
| DIS, blanked | 4 | wordlines low, discharge replica onto VINT; the keeper's four counts of charge |
| DIS, counted | COUNT | one count per cycle while the comparator sees VINT above VTH |
| DONE | 1 edge | DONE rises and COUNT holds |

DONE therefore rises 11 + COUNT cycles after the sampling edge (75 cycles, 37.5 us, at N = 16),
and 32 cycles later for the first conversion after a wake. The comparator decides on each falling
CLK edge in DIS, half a cycle after each count boundary, and the counter samples it on the next
rising edge. COUNT and DONE change on the same rising edge through the controller's output
buffers, so read COUNT a few nanoseconds after DONE rises, or on the next CLK edge. During a
conversion COUNT shows the controller's phase timer and carries no result. A trip within the
blanked cycles gives COUNT = 0, and if VINT never falls through VTH the count stops at 127 and DONE
rises anyway. START while busy is ignored. TEST, PD or RST_N in the middle of a conversion abort it
and leave DONE low.

COMP, the comparator's latch output, is internal. It moves only in the half cycle after a falling
CLK edge, and the controller's flops sample it on the following rising edge. The flow constrains it
with an input delay of 50 ns against the falling edge, which leaves about 197 ns of setup slack at
the slow corner.

## Writing weights

Raise WE, set WD, and pulse WWL[i] for the row to write. The benches write one row per 500 ns
cycle with WE high across all rows, WD set 50 ns before WWL[i] rises, and WWL[i] high for 400 ns.
Shorter pulses were not simulated. Write only while the column is idle (between conversions or in
power-down). Every bench writes its weights through this port at every corner, and the
`function` and `pattern` benches read the written pattern back through one-hot conversions.

## Test mode

With TEST high the keeper is off, the wordlines follow A, the mirror output goes to ATEST and the
discharge replica sinks one unit out of VTH, so a tester reads the column current at ATEST and the
unit current at VTH. COUNT and DONE are 0. When TEST falls, the next conversion first waits the 32
wake cycles.

The `testmode` bench holds TEST for 40 cycles with all sixteen rows active and ATEST at 0.9 V, then
converts at N = 16, with the controller co-simulated and the signal path extracted. Because the
keeper is off in TEST, the clamp and the mirror start from the cells' current alone, and after
power-down the pad current needs 5.5 to 7.8 us to settle within 1 % (ff_hot to sf_cold, CI run on
commit 79cd11c, failure note 'Test pad read before its current settled'), so wait at least 10 us
after TEST rises before you read it. In the CI run on commit 79cd11c the pad carried 1.541 to 1.548 uA
against 95.6 to 97.2 nA sunk at VTH, 0.29 to 1.20 % from sixteen units (worst ff_hot), no COUNT or
DONE bit rose while TEST was high, and the conversion after TEST counted 64 at every corner but
sf_cold, where it counted 63 (unrounded 63.08).

## Results

Every figure in this table comes from one run: `.ci/run` on a clean clone of commit 79cd11c,
2026-12-26, on 8 cores, which ended `SIGNOFF PASS` on all six configurations. "Extracted signal
path" means the Magic extractions (capacitance only) of the core, the mirror, the comparator, the
integrator and wl_buf, with bias, wl_driver and write_driver as their schematics (junction areas)
and estimated loads on the wires between blocks; signoff prints such a row as "met on the
schematic", because those three blocks are not drawn yet. "all" means the five corners above.
Counts are given for each of the two conversions of a bench.

| row | limit | result, worst corner | corners | view |
|---|---|---|---|---|
| count error, N = 0 | at most 2 counts | 0 (0 and 0 at every corner) | all | extracted signal path, controller co-simulated |
| count error, N = 1 | at most 2 counts | 0 (4 and 4 at every corner) | all | as above |
| count error, N = 8 | at most 2 counts | 0 (32 and 32 at every corner) | all | as above |
| count error, N = 16 | at most 2 counts | 1 (sf_cold read 63 and 63) | all | as above |
| RBL shift, N = 1 to 16 | at most 10 mV (stretch 3) | 1.89 mV (ff_hot) | all | extracted signal path |
| RBL shift, core alone (`signoff/core.toml`) | at most 10 mV | 1.89 mV (ff_hot) | all | core extracted alone |
| clamp phase margin, N = 1 | at least 45 deg | 81.5 deg (fs_cold) | all | extracted signal path |
| clamp phase margin, N = 16 | at least 45 deg | 89.5 deg (fs_cold) | all | extracted signal path |
| wl_buf phase margin | at least 45 deg | 92.4 deg (ff_hot) | all | extracted signal path |
| wl_buf phase margin (`signoff/wl_buf.toml`) | at least 45 deg | 93.9 deg (sf_cold) | all | wl_buf extracted alone |
| VWLH error at INT start | at most 2 mV | 0.66 mV (fs_cold) | all | extracted signal path |
| test-pad current against 16 units | within 5 % | 1.20 % (ff_hot) | all | extracted signal path |
| test mode on the whole column | within 5 %, no output, 2 counts | 1.20 % (ff_hot), 0, 1 (sf_cold) | all | extracted signal path, controller co-simulated |
| first conversion after reset and after TEST, N = 1 | at most 2 counts | 0 (4 and 4 at every corner) | all | as above |
| count error, N = 16 (`signoff/mirror.toml`) | at most 2 counts | 1 (sf_cold 63 and 63, fs_cold 64 and 63) | all | mirror extracted alone |
| count error, N = 16 (`signoff/integrator.toml`) | at most 2 counts | 1 (sf_cold and fs_cold, 63 and 63) | all | integrator extracted alone |
| count error, N = 1 (`signoff/comparator.toml`) | at most 2 counts | 0 | all | comparator extracted alone |
| full-scale count sigma, mismatch | at most 2 counts | 0.97 counts (50 samples) | tt | extracted signal path |
| power at N = 16 | at most 8 uW (stretch 4) | 5.59 uW, stretch missed | tt | extracted signal path, controller as transistors |
| write and one-hot read-back, 16 rows | 0 rows wrong | 0 | tt | extracted signal path, controller co-simulated |
| write and one-hot read-back, 4 rows | 0 rows wrong | 0 | all | as above |
| model against transistors, N = 0, 1, 8, 16 | within 1 count | 0 | tt | model and extracted signal path |
| model against 4 N, all 17 N | within 2 counts | 0 | tt | model |
| logic bench failures | 0 | 0 | none | controller RTL and netlist with the model |
| unknown outputs after reset | 0 | 0 | none | as above |
| routing and antenna violations | 0 | 0 | slow and fast | routed controller |
| setup slack, 5 % derate | at least 0 ns | 3.58 ns (slow, S_RV) | slow and fast | routed controller |
| hold slack, 5 % derate | at least 0 ns | 0.243 ns (fast) | slow and fast | routed controller |

### Unrounded counts

Every whole-column bench prints, beside each COUNT, the conversion's unrounded count: the time from
the clock edge that starts DIS to VINT falling through VTH, read at the strobes and counted in clock
cycles, less the four blanked cycles. It shows the true margin of each count. The table gives both
conversions of each bench in the CI run on commit 79cd11c as COUNT (unrounded).

| bench | N | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| dp0 | 0 | 0, 0 (-0.08, -0.08) | 0, 0 (-0.02, -0.02) | 0, 0 (-0.15, -0.15) | 0, 0 (-0.16, -0.16) | 0, 0 (-0.03, -0.03) |
| dp1 | 1 | 4, 4 (3.93, 3.93) | 4, 4 (3.99, 3.99) | 4, 4 (3.84, 3.84) | 4, 4 (3.81, 3.81) | 4, 4 (3.95, 3.94) |
| dp8 | 8 | 32, 32 (31.96, 31.95) | 32, 32 (31.97, 31.95) | 32, 32 (32.01, 31.99) | 32, 32 (31.52, 31.53) | 32, 32 (31.73, 31.74) |
| dp16 | 16 | 64, 64 (63.97, 63.96) | 64, 64 (64.01, 63.97) | 64, 64 (64.17, 64.25) | 63, 63 (63.09, 63.11) | 64, 64 (63.62, 63.61) |
| testwake | 1 | 4, 4 (3.93, 3.93) | 4, 4 (3.99, 3.99) | 4, 4 (3.84, 3.84) | 4, 4 (3.81, 3.81) | 4, 4 (3.95, 3.95) |
| testmode | 16 | 64 (64.01) | 64 (63.95) | 64 (64.21) | 63 (63.08) | 64 (63.60) |
| dp16, mirror alone | 16 | 64, 64 (64.00, 63.97) | 64, 64 (63.99, 63.95) | 64, 64 (64.30, 64.31) | 63, 63 (63.15, 63.15) | 64, 63 (63.59, 63.59) |
| dp16, integrator alone | 16 | 64, 64 (63.99, 63.99) | 64, 64 (63.99, 63.95) | 64, 64 (64.23, 64.30) | 63, 63 (63.14, 63.14) | 63, 63 (63.60, 63.59) |
| dp1, comparator alone | 1 | 4, 4 (3.96, 3.95) | 4, 4 (3.99, 3.99) | 4, 4 (3.91, 3.91) | 4, 4 (3.86, 3.85) | 4, 4 (3.94, 3.94) |

The largest real error is at sf_cold, N = 16, where the crossing lies 0.9 count early and rounds
to 63. The one-hot reads of `pattern` and `function` lay within 0.19 count of 0 or 4. Every
conversion but three read its rounded crossing. The three, in the mirror's and the integrator's
own configurations at fs_cold, crossed 0.09 to 0.10 count (0.6 mV) past the rounding point and
read one lower, which the comparator's offset of about 1 mV decides there: repeated at
reltol=1e-4, the integrator's run read 64 at 63.64 and 63 at 63.53 (failure note 'Co-simulated
column counting one low').

Three planted faults were caught in the same run: a wrong-polarity boost switch in wl_buf, drawn
and in its schematic (by the VWLH error row), a mirror output device drawn and netlisted 5 % wider
(by the model's sweep against 4 N) and a blank of three cycles in the controller (by the logic
bench). A fourth, a source contact left out of the core's discharge strings, was caught by LVS in
`signoff/core.toml`.

### Power

The power bench runs the N = 16 stimulus with the controller as the kit's transistors (estimated
junction areas) and averages the supply current, IBIAS included, from the end of the wake-up wait
to DONE, which covers PRE, INT and DIS as in any later conversion. It read 5.59 uW at tt in the CI
run on commit 79cd11c, with the signal path extracted and its own conversion counting 64. The 4 uW stretch row is missed: the
controller's flops and clock alone take about 1.8 uW at 2 MHz by the kit's Liberty, and a counter
that clocks fewer flops and a buffer with a lower quiescent current are later work.

### Drawn blocks

Five blocks are drawn, each by its own Magic Tcl script in `layout/` on the shared procedures of
`layout/draw.tcl`, and extracted with capacitance only. Sizes are the bounding boxes of the GDS
that `make layout` writes. Each block had zero DRC errors in the kit's KLayout deck and in Magic's
full rules and an LVS match against its schematic in its own configuration, in the CI run named
under Results. Bias, wl_driver and write_driver are not drawn yet and are simulated as schematics.

| block | script | size | area | placement and matching |
|---|---|---|---|---|
| core | `core.tcl` | 32.7 um x 152.5 um | 4988 um2 | every read port in one column at one pitch, dummies at both ends, replica units spread so their centroid is the array's, clamp at the RBL end |
| mirror | `mirror.tcl` | 63.1 um x 41.6 um | 2625 um2 | MMI and MMO two fingers each in one row, ABBA with a dummy at each end, every finger in one orientation; MCI and MCO the same in the row below; MI and MO buses of equal length on metal 2 |
| comparator | `comparator.tcl` | 20.7 um x 44.3 um | 916 um2 | input pair as a 2 x 2 common-centroid quad with dummies; latch pairs mirror-symmetric about one axis; net3 and net4, O1 and O2 cross as mirror images; INP and INN leave at the top edge and CLKC at the bottom, with the VSS rail between |
| integrator | `integrator.tcl` | 90.2 um x 57.8 um | 5218 um2 | the five 27.42 um MIM units placed 3 + 2, top plates on a metal-4 VINT bus between the rows; switches at VINT's corner; control lines never on VINT's metal or beside it |
| wl_buf | `wl_buf.tcl` | 69.2 um x 29.1 um | 2013 um2 | input pair as an ABBA quad with dummies; the four tail and eight boost units in one row around the boost diode, with dummies; VWLH leaves on a 1 um metal-2 wire |

The drawn blocks add up to 15760 um2. The pictures are drawn by `layout/plot_layout.py`
(`make layout-plot`); a tall block is turned on its side.

![Core layout](core_layout.png)

![Mirror layout](mirror_layout.png)

![Comparator layout](comparator_layout.png)

![Integrator layout](integrator_layout.png)

![wl_buf layout](wl_buf_layout.png)

## The model

`model/firca_col.sv` is a real-number SystemVerilog model with the column's ports. The column
current is the keeper's unit plus one cell unit for each active row, the mirror scales it by its
gain onto C_INT for the INT window, the discharge replica removes its own unit current in DIS, and
the comparator decides VINT against VTH plus its offset on each strobe, after its delay. The
controller inside it is `rtl/firca_ctrl.sv` itself. The model reads its parameters from a file that
the model bench writes after measuring them on block testbenches at the same corner: the column
current against N with the keeper, the mirror's gain at seventeen units, C_INT from two
integration windows, the discharge replica's mean current from the peak of a full-scale swing down
to its start, and the comparator's offset and delay. The model bench then runs the model at all 17
dot products in Icarus and converts N = 0, 1, 8 and 16 on transistors in one run.

`make sweep` repeats this at every corner and writes `doc/sweep.rst` and `doc/sweep.csv`. In the sweep on commit b37d0c3
(`doc/sweep.rst`, model view with block parameters from the schematics and the
extracted core), the model counted exactly 4 N at every N at all five corners, and lay within one
count of the transistors at N = 0, 1, 8 and 16 (the transistors read 31 at N = 8 at fs_cold and 63
at N = 16 at sf_cold). The measured parameters stay within 1 % of the nominal unit current and
gain at every corner, while C_INT moves from 6.85 pF (ff_hot) to 8.67 pF (ss_cold) and cancels.
In the CI run on commit 79cd11c at tt, on the extracted signal path, the model bench measured a
cell unit of 96.55 nA, a discharge replica of 96.38 nA, a mirror gain of 1.0016, C_INT of 8.12 pF
(the drawn integrator's wiring adds to the five units) and a comparator offset of 0.80 mV with a
delay of 29.1 ns, and the model and the transistors both counted 0, 4, 32 and 64. The sweep itself
was not rerun on the extracted blocks.
The two plots below are drawn by `scripts/datasheet_plots.py` (`make plots`) from `doc/sweep.csv`;
RBL is the bitline level in the column-current testbench, with the keeper on.

![COUNT against N](count_vs_n.png)

![RBL against N](rbl_vs_n.png)

## Clamp loop and mismatch

The clamp's loop is broken at RBL by Tian's two injections, with one and sixteen rows and the
keeper on and off. In the CI run on commit 79cd11c at tt the loop gain was 35.4 dB at low
frequency with the keeper off, it crossed unity near 1.05 MHz, and the phase margin was 82.2 deg
at N = 1 and 89.7 deg at N = 16 (the least over all corners: 81.5 and 89.5 deg at fs_cold). The
plot was drawn by `scripts/datasheet_plots.py` from that run's `loop.txt`.

![Clamp loop gain](clamp_loop.png)

The mismatch bench combines the column-to-replica current ratio at N = 16 and the comparator's
offset into a full-scale count deviation, one value per sample with fixed seeds. The column current
is read through the test pad's gate into a source at 0.85 V, and the replica current out of VINT
held at the same level, so the deck is valid at every corner (failure note 'Mismatch deck starving
the mirror at low supply'). The 50 samples of the CI run on commit 79cd11c at tt gave a mean of
0.36 and a sigma of 0.97 counts, against the limit of 2; the histogram was drawn from that run's
sample logs. This is a transistor run with the signal path extracted, before any trim.

![Mismatch histogram](mismatch_histogram.png)

## Schematics

The leaf cells are xschem schematics in `cells/`. `scripts/schematic_png.sh` exports these three.

![Clamp](clamp_schematic.png)

![Mirror](mirror_schematic.png)

![Comparator](comparator_schematic.png)

## Open items

Every row of the specification is met except the power stretch row (at most 4 uW), which is printed
and gates nothing. `signoff/pending` lists the blocks that are not drawn yet and the assembly of the
column. These limits of the design and its verification remain:

- Bias, wl_driver and write_driver are not drawn yet and are simulated as their schematics with
  junction areas, and the wires between blocks are estimated loads until the column is assembled.
- A block's own configuration simulates every other block as its schematic, the core included, so
  the core there carries no wire capacitance.
- The comparator's drawn drains are larger than its schematic's junction areas, so its decision
  delay in the model bench's testbench is 29.1 ns at tt on the extraction (CI run on commit
  79cd11c) against 22.5 ns on the schematic (CI run on commit 5ed2b1b); both are far inside the
  half cycle before the counter samples it.
- `make margins`, `make crossings` and `make sweep` were not rerun with the drawn blocks; their
  records in `doc/` are on the schematics and the drawn core.
- Near its trip point the comparator's decisions flip over a band of about 2 mV at ff_hot (about
  0.3 of a count) in the model bench's comparator testbench; the model takes the middle of the band.
- The model has no supply dependence and no start-up: it reads VDD and VSS but does not use them,
  and it scales every current with IBIAS from the 100 nA at which it was measured.
- The flow times the controller with the kit's Liberty at ss, 1.60 V, 100 C and ff, 1.95 V, -40 C,
  because there are no views at 1.62 and 1.98 V, and extracts once with one RC model for both.
- Weight writes were simulated only with 400 ns WWL pulses at 2 MHz.
