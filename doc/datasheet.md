# FIRCA compute-in-memory column

FIRCA is one compute-in-memory column for an always-on inference accelerator, on SKY130 (sky130A,
1.8 V devices). It stores sixteen binary weights, takes sixteen binary activations on its read
wordlines, and returns a 7-bit COUNT equal to four times their dot product N, the number of rows
where weight and activation are both 1. A conversion takes 11 + 4N clock cycles at 2 MHz and the
column draws 5.38 uW at N = 16.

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

The `testmode` bench holds TEST for 20 cycles with all sixteen rows active and ATEST at 0.9 V, then
converts at N = 16, with the controller co-simulated and the core extracted. In the CI run on commit 5ed2b1b
(2026-12-26) the pad carried 1.542 to 1.590 uA against 95.6 to 97.9 nA sunk at VTH, 0.32 to 1.49 %
from sixteen units (worst sf_cold), no COUNT or DONE bit rose while TEST was high, and the
conversion after TEST counted 64 at tt, ss_cold and fs_cold, 65 at ff_hot and 63 at sf_cold.

## Results

Every figure in this table comes from one run: `.ci/run` on a clean clone of commit 5ed2b1b,
2026-12-26, on 8 cores, which ended `SIGNOFF PASS` on both `signoff/firca.toml` and
`signoff/core.toml`. "Extracted core" means the core's Magic extraction (capacitance only) with
every other block as its schematic, junction areas and estimated wire loads; signoff prints such a
row as "met on the schematic", because the blocks around the core are not drawn. "all" means the
five corners above. Counts are given for each of the two conversions of a bench.

| row | limit | result, worst corner | corners | view |
|---|---|---|---|---|
| count error, N = 0 | at most 2 counts | 0 (0 and 0 at every corner) | all | extracted core, controller co-simulated |
| count error, N = 1 | at most 2 counts | 1 (fs_cold read 5 and 4) | all | as above |
| count error, N = 8 | at most 2 counts | 1 (sf_cold read 31 and 32) | all | as above |
| count error, N = 16 | at most 2 counts | 1 (ff_hot 65 and 64, sf_cold 63 and 63) | all | as above |
| RBL shift, N = 1 to 16 | at most 10 mV (stretch 3) | 1.89 mV (ff_hot) | all | extracted core |
| RBL shift, core alone (`signoff/core.toml`) | at most 10 mV | 1.89 mV (ff_hot) | all | extracted core alone |
| clamp phase margin, N = 1 | at least 45 deg | 81.5 deg (fs_cold) | all | extracted core |
| clamp phase margin, N = 16 | at least 45 deg | 89.5 deg (fs_cold) | all | extracted core |
| wl_buf phase margin | at least 45 deg | 93.7 deg (ff_hot) | all | extracted core |
| VWLH error at INT start | at most 2 mV | 0.64 mV (fs_cold) | all | extracted core |
| test-pad current against 16 units | within 5 % | 1.19 % (ff_hot) | all | extracted core |
| test mode on the whole column | within 5 %, no output, 2 counts | 1.49 %, 0, 1 (sf_cold, ff_hot) | all | extracted core, controller co-simulated |
| first conversion after reset and after TEST, N = 1 | at most 2 counts | 1 (fs_cold read 4 and 5) | all | as above |
| full-scale count sigma, mismatch | at most 2 counts | 1.03 counts (50 samples) | tt | extracted core |
| power at N = 16 | at most 8 uW (stretch 4) | 5.38 uW, stretch missed | tt | extracted core, controller as transistors |
| write and one-hot read-back, 16 rows | 0 rows wrong | 0 | tt | extracted core, controller co-simulated |
| write and one-hot read-back, 4 rows | 0 rows wrong | 0 | all | as above |
| model against transistors, N = 0, 1, 8, 16 | within 1 count | 0 | tt | model and extracted core |
| model against 4 N, all 17 N | within 2 counts | 0 | tt | model |
| logic bench failures | 0 | 0 | none | controller RTL and netlist with the model |
| unknown outputs after reset | 0 | 0 | none | as above |
| routing and antenna violations | 0 | 0 | slow and fast | routed controller |
| setup slack, 5 % derate | at least 0 ns | 3.58 ns (slow, S_RV) | slow and fast | routed controller |
| hold slack, 5 % derate | at least 0 ns | 0.243 ns (fast) | slow and fast | routed controller |

Three planted faults were caught in the same run: a wrong-polarity boost switch in wl_buf (by the
VWLH error row), a mirror output device drawn 5 % wider (by the model's sweep, 3 counts off 4 N at
N = 16) and a blank of three cycles in the controller (by the logic bench). A fourth, a source
contact left out of the core's discharge strings, was caught by LVS in `signoff/core.toml`.

### Power

The power bench runs the N = 16 stimulus with the controller as the kit's transistors (estimated
junction areas) and averages the supply current, IBIAS included, from the end of the wake-up wait
to DONE, which covers PRE, INT and DIS as in any later conversion. It read 5.38 uW at tt in the CI
run on commit 5ed2b1b, with its own conversion counting 64. The 4 uW stretch row is missed: the
controller's flops and clock alone take about 1.8 uW at 2 MHz by the kit's Liberty, and a counter
that clocks fewer flops and a buffer with a lower quiescent current are later work.

### Area

The drawn core (array, edge dummies, keeper, bias replica, discharge replica and clamp) measures
32.7 um by 152.5 um (4988 um2), with zero DRC errors in the kit's KLayout deck and in Magic's full
rules, and an LVS match against its schematic. The other blocks are not drawn yet.

![Core layout](core_layout.png)

The picture is drawn by `layout/plot_layout.py` from the GDS that `make layout` writes.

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
The two plots below are drawn by `scripts/datasheet_plots.py` (`make plots`) from `doc/sweep.csv`;
RBL is the bitline level in the column-current testbench, with the keeper on.

![COUNT against N](count_vs_n.png)

![RBL against N](rbl_vs_n.png)

## Clamp loop and mismatch

The clamp's loop is broken at RBL by Tian's two injections, with one and sixteen rows and the
keeper on and off. In the CI run on commit 5ed2b1b at tt the loop gain was 35.4 dB at low
frequency with the keeper off, it crossed unity near 1.05 MHz, and the phase margin was 82.2 deg
at N = 1 and 89.7 deg at N = 16 (the least over all corners: 81.5 and 89.5 deg at fs_cold). The
plot was drawn by `scripts/datasheet_plots.py` from that run's `loop.txt`.

![Clamp loop gain](clamp_loop.png)

The mismatch bench combines the column-to-replica current ratio at N = 16 and the comparator's
offset into a full-scale count deviation, one value per sample with fixed seeds. The 50 samples of
the CI run on commit 5ed2b1b at tt gave a mean of 0.16 and a sigma of 1.03 counts, against the
limit of 2; the histogram was drawn from that run's sample logs. This is a transistor run with the
extracted core, before any trim.

![Mismatch histogram](mismatch_histogram.png)

## Schematics

The leaf cells are xschem schematics in `cells/`. `scripts/schematic_png.sh` exports these three.

![Clamp](clamp_schematic.png)

![Mirror](mirror_schematic.png)

![Comparator](comparator_schematic.png)

## Open items

Nothing is pending in `signoff/pending`, and every row of the specification is met except the
power stretch row (at most 4 uW), which is printed and gates nothing. These limits of the design
and its verification remain:

- Only the core is drawn. Every other block is simulated as its schematic with junction areas and
  estimated wire loads.
- The co-simulated whole-column benches carry up to one count of simulation error at the default
  tolerances (design failure note 'Co-simulated column counting one low'); every off-by-one count
  of the results lies within that.
- The mismatch deck reads column-to-replica current ratios of 1.1 to 4.2 at ss_cold and 0.7 to 3.0
  at fs_cold (2 samples each, single runs of 2026-12-26), against about 17 at tt. Its row (fs_sigma)
  is required at tt alone and is met there, but the deck is not valid at the other corners yet.
- Near its trip point the comparator's decisions flip over a band of about 2 mV at ff_hot (about
  0.3 of a count) in the model bench's comparator testbench; the model takes the middle of the band.
- The model has no supply dependence and no start-up: it reads VDD and VSS but does not use them,
  and it scales every current with IBIAS from the 100 nA at which it was measured.
- The flow times the controller with the kit's Liberty at ss, 1.60 V, 100 C and ff, 1.95 V, -40 C,
  because there are no views at 1.62 and 1.98 V, and extracts once with one RC model for both.
- Weight writes were simulated only with 400 ns WWL pulses at 2 MHz.
