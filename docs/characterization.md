# Characterization: post-layout checks and library views

`char/` checks every generated cell after extraction and writes the library
views: a Verilog model per cell (hand-written), Liberty files at the kit's
three Liberty corners, named as the kit names them
(`lib/pemsyn_typ_1p20V_25C.lib`, `lib/pemsyn_slow_1p08V_125C.lib`,
`lib/pemsyn_fast_1p32V_m40C.lib` beside the kit's
`sg13g2_stdcell_typ_1p20V_25C.lib` ...) and a datasheet per cell
(`docs/datasheet/<cell>.md`) with those three corners and a summary at sf
and fs. It works on whatever cells pemsyn builds, and
it reads every fact about them from the views pemsyn writes
(`docs/views.md`); no tool here parses LEF text or Verilog comments:

* from the **cell view** `build/cells/<cell>/<cell>.json`: `cell`, `class`
  (combinational, converter, latch, flipflop, bias, passive), `signals`
  (names, directions, differential or CMOS, rails: the pins and their
  pairing), `logic` (the function, an expression over the signal names),
  `clock`, `supplies`, `bias` (names), `verilog` (the files Icarus
  compiles), `drive` (where the cell's sample of table points starts),
  `area_um2`, `width_nm` and `pins` (the supply and bias pin shapes of the
  rail check);
* from the **process view** `build/tech.json` (`pemsyn tech`): `corners`
  (`models`, `temp_c`, `vdd` and the kit's `liberty` name of each),
  `liberty_corners` (tt ss ff: the corners the kit publishes Liberty at,
  where the library publishes full tables), `summary_corners` (sf fs: the
  others, where the datasheet gives a summary), `supplies` (power, ground),
  `bias_nets`, `vdd` and `swing_v` (the stated swing at each corner) and
  `drives` (their order).

So a new cell needs only its model (and a `make char-all` for its views).

    make char-test     # CI: checks, sampled table points, planted faults, views, OpenSTA
                       # (about 3 minutes on 2 cores, see "What CI runs")
    make char-all      # full characterization: char/data, Liberty, datasheets
                       # (about 2 hours on 2 cores: 42 minutes a Liberty corner,
                       # a minute for the summaries at sf and fs)
    make char-views    # Liberty and datasheets from the committed char/data

All take `B` (build folder), `TECH` (the process view, default
`$(B)/tech.json`), `SIZES` (sizing table, default `tech/sizes.json`, read
for `CHAR_BIAS=sizes`), `PDK_ROOT`, `PYTHON_EXE` (the kit's Python, which
has `klayout.db`) and `CELLS`; `char/char.mk` is included by the root
Makefile. Make learns the corners from the process view: the root Makefile
has `bench.py make-vars` write `CHAR_CORNERS` (the Liberty corners),
`CHAR_SUMMARY_CORNERS` (the others), `CHAR_LIB_<corner>` (the library
name, `pemsyn_typ_1p20V_25C`) and `CHAR_LIB_H<n>_<corner>` (the library of
the cells n kit rows high: `pemsyn_r1_typ_1p20V_25C` for one) into `$(B)/cells.mk`, which it builds (with
pemsyn and `$(TECH)`) before reading it. No corner is typed in `char/`. Everything simulated or extracted stays in
`$(B)/char/`; nothing there is committed.

| file | what |
|---|---|
| `char/extract.tcl` | Magic extraction with parasitics |
| `char/bench.py` | command-line front of the benches: bias point, check, full characterization, summary, CI sample, the corners for make |
| `char/stimulus.py` | decks and sources: the `Bench` around copies of an extracted cell, table axes, input waveforms of model-check rows and arc edges |
| `char/measure.py` | measurements, pure arithmetic on sampled waveforms and truth tables: interpolation, crossing, window, integral, arc conditions and unateness, settling, delay and transition of an edge, energy, toggle levels, setup/hold interval narrowing |
| `char/search.py` | the runs that fill the tables: arc tables (settle time doubled until settled; several arcs in one deck), pin capacitance, toggle-rate search, swing and current, setup/hold narrowing |
| `char/checks.py` | the post-layout checks of a cell at a corner: model check, DC test |
| `char/tables.py` | the CI sample of table points, the structural check of every table, the planted table fault |
| `char/logic.py` | parser and evaluator of the views' `logic` expressions, Liberty functions from them |
| `char/model.py` | the Verilog model in Icarus: truth table, latch or flip-flop behaviour, model against the view's logic, vector comparison, X test |
| `char/common.py` | the process view (`Tech`) and the cell view (`Cell`), atomic writes, ngspice runs |
| `char/gds.py` | KLayout: planted pin swap, rail continuity |
| `char/views.py` | Liberty and datasheets from `char/data` and the views |
| `char/report.py` | the characterization section of `reports/bench.md` from the stage times |
| `char/compare.py`, `char/plot.py` | `make compare`: our cells beside the kit's (see the last section), its PNG plots |
| `char/sta.tcl`, `char/sta_chain.v` | OpenSTA reads the Liberty files, each a library named as its file |
| `char/test_*.py` | unit tests (`make char-test` runs them first): every measurement on hand-made waveforms, the expression grammar, the sample and the table check, the views read and refused, the model against the view, the comparison's arithmetic and PNG |
| `char/data/<cell>.<corner>.json` | measured data (committed; the views are written from it): full tables at tt, ss, ff, the summary at sf, fs |
| `char/upset.py` | command-line front of the upset bench (below): the make jobs, the strikes of one node, Vn of a tail-current scale, the capacitance study, the CI re-run, the report |
| `char/upset_nodes.py` | the nodes struck, from the extracted netlist: storage rails and stack nodes, the diffusions on each, the clock level each pair holds under; the extraction matched to the CDL; the kit latch's table |
| `char/strike.py` | upset stimulus: the double-exponential pulse, the preamble that stores and holds a state, the strike deck |
| `char/upset_measure.py`, `char/upset_search.py` | upset measurements (state, settling, hold check, bisection steps, consistency, weakest strike, Vn for a current) and searches (phase, flip or hold, critical charge with its check) |
| `char/upset_report.py`, `char/upset.mk` | `char/data/upset.json`, `docs/upset.md` and the plots; the make rules |
| `char/data/upset.json` | measured upset data (committed; `docs/upset.md` is written from it) |

## Extraction

Magic 8.3 with the kit's technology, started with
`-rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc` (the rc file
is used in place, not copied). `char/extract.tcl` reads the cell's GDS and
runs `extract all`, then `ext2spice lvs`, `ext2spice cthresh 0`,
`ext2spice merge aggressive`. The netlist
(`$(B)/char/<cell>/extracted.spice`) holds the kit devices as subcircuits
(`sg13_lv_nmos`, `sg13_lv_pmos`, with `ad as pd ps` from the layout and the
fingers of a device merged into one instance with `M=`) and every coupling
and ground capacitance of every net (no threshold). The ports of the
subcircuit are named by the pin labels and must equal the LEF pins, or the
bench stops. Magic is on the image; klayout-pex is not needed.

**Why no wire resistance.** A first version added it (`extract do
resistance`, `extresist all`, `ext2spice extresist on`). Measured on
`mcml_and2_x4` at tt (A -> Z, 25-350 ps input, 1-16 fF): the resistive
netlist was 34-37 % slower (143 against 106 ps at 25 ps, 1 fF), but not
for its resistance: the largest wire resistance on a signal net of the
biggest cell, `mcml_mux4_x8`, sums to 0.8 kOhm over all its segments, small
against the 1.9 kOhm of an X8 load. It also carried nearly twice the
capacitance on the outputs (Z_N 25.5 fF against 13.6 fF to all nets), the
excess as capacitance to VSS (5.95 fF against 0.57 fF), which is the drain
diffusion that the device models already count from `ad`/`pd`: the
resistive flow counts it twice. The lumped netlist also keeps each device
whole (8 instances for the X4 AND2 against 80 fingers, 17 against 624 for
the X8 MUX4), which makes the full characterization 30 times faster (0.8 s
against 25 s for the bench above).

## Corners, supplies and bias

The corners are the process view's (`corners`, defined once in pemsyn's
`src/process.rs`). CI model-checks every cell at all five after
extraction; the library publishes Liberty and full datasheet tables at the
three the kit publishes Liberty at (`liberty_corners`, the corners with a
kit `liberty` name, named as the kit names them so a flow picks our file
the way it picks the kit's), and a summary at the two skewed ones
(`summary_corners`):

| corner | models | VDD | temperature | Liberty | data |
|---|---|---|---|---|---|
| tt | `.lib cornerMOSlv.lib mos_tt` | 1.20 V | 25 C | `lib/pemsyn_typ_1p20V_25C.lib` | full |
| ss | `.lib cornerMOSlv.lib mos_ss` | 1.08 V | 125 C | `lib/pemsyn_slow_1p08V_125C.lib` | full |
| ff | `.lib cornerMOSlv.lib mos_ff` | 1.32 V | -40 C | `lib/pemsyn_fast_1p32V_m40C.lib` | full |
| sf | `.lib cornerMOSlv.lib mos_sf` | 1.20 V | 25 C | none (the kit has none) | summary |
| fs | `.lib cornerMOSlv.lib mos_fs` | 1.20 V | 25 C | none | summary |

(The sizing table is verified at the process view's `check_corners`, tt
and ss, by the electrical benches; `docs/electrical.md`.)

Every deck includes `cornerRES.lib res_typ` too and runs in its own folder
beside a copy of the kit's `.spiceinit` (OSDI PSP models), with
`PDK=ihp-sg13g2`.

**Supplies and bias.** The supply nets are the process view's `supplies`
(power VDD, ground VSS), the bias nets its `bias_nets` (VN, VP); a cell
view must name the same. The cell under test gets Vn and Vp from ideal DC
sources. Their values are the operating point of the bias subcircuit
`mcml_bias` (`spice/mcml_bias.sp`, pins VDD VSS VN VP; its replica devices
are the level-1 X1 sizes of the sizing table), one `op` a corner
(`$(B)/char/bias_<corner>.json`). So the bias tracks supply, temperature and
corner as it does on chip (Vn 0.509 V at tt, 0.485 V at ss; Vp 0 V at every
corner: the loads are deep-triode with their gates at VSS), while the cell bench stays small and each copy of the
cell sees the same bias. The bias cell's own output impedance is not in the
bench: in a block the bias tracks are shared and strapped through the tap
cells. `CHAR_BIAS=sizes` uses instead the `"bias": {"vn", "vp"}` entry of
`tech/sizes.json` (the tt point) at every corner.

**Inputs** are ideal sources. A differential input X drives `X_P` and `X_N`
in opposite directions between VDD (high) and VDD - swing (low), both rails
ramping linearly at the same time; a CMOS input (a signal the view marks
not differential) swings 0 to VDD. The stated swing is `swing_v` of the
process view (from the sizing table; VDD/6 at the nominal `vdd` 1.2 V) scaled with the corner's supply, since the bias
holds the ratio: 0.200 V at tt, 0.180 V at ss. Each copy of the cell has its
own VDD source, so its current is measured alone.

## Model check (CI, at every corner)

1. The model is compiled from the files of the view's `verilog` (the
   function's behavioural model and the drive's wrapper, a module named as
   the cell) and checked against the view: a combinational cell's model
   must give, for every input combination, the output rails of the view's
   `logic` (P rail the expression, N rail its complement); a latch's must
   follow D while the clock is high, a flip-flop's take D only at the
   clock's rising edge, as the view's `class` says (`model.logic_failures`;
   `char/test_model.py` shows a wrong model caught).
2. ngspice applies every input combination to the extracted netlist. A
   combinational cell's logic is its settled state, so every combination
   is one DC operating point, all in one sweep of a row index that steps
   the input sources (B sources, `pwl` of the index); how fast the cell
   gets there is the datasheet's (delays, toggle rate). A latch or
   flip-flop is checked in time on a D-type sequence (`model.SEQ`): D
   rising and falling with CK low and with CK high, CK rising and falling
   with D at 0 and at 1, one input changing a row (edges 20 ps, 4 fF on
   each output rail), so every D change lies one row before the next clock
   edge and one row after the last (setup and hold margins of a row; the
   real setup and hold times are measured by `char-all`). The first two
   rows load a state and are not compared. A row lasts 1 ns at first;
   while any output still moves by more than 2 % of its swing over the
   last fifth of a row, the rows double, up to 8 ns. (The first design's
   PMOS load was near saturation at its low level, 50 kOhm small-signal
   against 15 kOhm large-signal, and its X1 latch and flip-flop needed 4 ns
   rows at tt; the deep-triode load of the present sizing stays within
   1.5x, docs/electrical.md.)
3. Each output rail is sampled (latch, flip-flop: 10 ps before the end of each row) and read as
   1 above VDD - swing/2 (CMOS rails: above VDD/2). The rows become a vector
   table (inputs, sampled outputs) that an Icarus Verilog testbench applies
   to the model; it compares every rail with `!==`, so an X from the model
   where SPICE shows a level is a mismatch, and so is a pair SPICE leaves
   unswitched (both rails read alike).
4. Swing: the smallest |V(X_P) - V(X_N)| over the compared rows must reach
   95 % of the stated swing (complete switching);
   a CMOS output must come within 10 % of VDD of a rail.
5. The model's X rule is tested (below), and the rails are checked
   continuous (below).

A cell passes when all of this holds at every corner, tt, ss, ff, sf and fs.

**Cells without logic.** Passive cells (fill, tap): every port of the
extracted netlist at its own voltage (VDD, 0, VDD/3, 2VDD/3); no source may
deliver more than 1 nA (no current path between rails), and the rails are
continuous: the merged drawn shape under each supply and bias pin (the
view's `pins`) reaches both side edges of the cell (`width_nm`), so it joins
its neighbours by abutment (KLayout, `gds.rails_check`; this check runs on
every cell). The bias cell (class `bias`) must give Vn and Vp within 10 mV
of the schematic bias at each corner.

## Verilog models and differential pins

Each cell's model has one port a rail, named as the view's `rails`: `A_P`, `A_N`,
..., `Z_P`, `Z_N`. Supplies and bias (VDD VSS VN VP) are not ports. The value
of a differential signal is that of its P rail. A pair whose rails are not
complementary (both 0, both 1, x or z) is unknown:

    wire a = (A_P === ~A_N) ? A_P : 1'bx;

and gives X on the outputs it drives; the N output rail is the complement of
the P rail. The latch keeps Q under an unknown clock only where D equals Q;
the flip-flop treats a clock change to or from X as a possible edge in the
same way. The check tests this rule on every model: each input pair at 00
and 11 under every value of the other inputs must give x on every output rail
that differs between that input at 0 and at 1; for a latch or flip-flop, a
clock cycle with D invalid, and an invalid clock while D differs from Q, must
leave Q x.

## Planted faults (CI)

**Select swap.** `gds.py swap` copies the MUX2 (`mcml_mux2_x1`) GDS and exchanges the pin
label and pin shape of `S_P` with those of `S_N`. Extraction then names the
wire that gates the S-side devices `S_N` and the other `S_P`, which inverts
the select. The model check runs on that netlist with `--expect-mismatch`:
the test passes only if the Verilog comparison itself fails (4 of the 8 rows
differ, those with A != B); a failure of the swing alone would not do.

**A halved delay.** `tables.py plant` copies `char/data/mcml_mux2_x1.tt.json`
to `$(B)/char/liberty_fault/` and halves one Liberty delay in the copy: the
fall delay of S -> Z at 25 ps and 16 fF (462.6 ps to 231.3 ps). The sample
re-simulation (below) must then fail on the copy, and fail on that very
entry (the recipe looks for its message: 462 ps simulated against 231 ps,
100 % off); it first passes on the committed data. The point is where it is
by design: it is the one the sample re-simulates for that arc, and
`tables.py plant` refuses any point outside the sample. A damage at any of
the other table points is not caught by `char-test`; only `make char-all`
(which remeasures every point) and the views check (which catches a Liberty
file that differs from `char/data`, not a wrong `char/data`) stand between
it and the library.

## Full characterization (`make char-all`)

Per cell and Liberty corner (tt, ss, ff), into
`char/data/<cell>.<corner>.json`:

* **Arcs.** Combinational (classes combinational and converter): input ->
  output wherever some values of the other inputs (its conditions) make the
  output follow the input; positive, negative or non-unate from the truth
  table of the view's `logic` (which the model check holds the model to).
  Latch: D -> Q (transparent) and CK -> Q (rising edge); flip-flop: CK -> Q
  (rising edge); D is the input of Q's logic, CK the view's `clock`. For each arc,
  input transition 25, 60, 150, 350, 800 ps x load 1, 2, 4, 8, 16 fF on each
  output rail, a copy of the cell per condition and table point in one deck;
  the table entry is the worst over the conditions measured: for each
  output direction the first and the last condition in counting order
  (the other inputs lowest and highest), since in a current-steering gate
  the inputs off the arc's path hardly move its delay, and a MUX4 arc has
  up to 16 conditions of 25 copies each.
  * delay: from the input's 50 % point to the output's, that is from the
    crossing of the input rails to the crossing of the output rails;
  * transition: 20 % to 80 % of the output's settled swing;
  * internal energy: VDD x the charge the copy draws above its static current
    from the edge until the output has settled.

  Every copy sees its edge after a preamble that loads a known state; the
  time left to settle doubles (from 2 ns, up to 32 ns: the X1 flip-flop at
  ss with 32 fF on Q needs a 16 ns clock phase) until every output has
  settled to 1 % of the swing, and is stored with the arc.
* **Input capacitance** of each rail: the charge its source delivers over a
  rising and a falling edge (150 ps, 4 fF load, other inputs 0) over the
  rail's voltage step. It includes the Miller charge when the output
  switches.
* **Maximum toggle rate.** Gates: the first arc's input toggles (25 ps
  edges, 4 fF) at 0.125, 0.25, 0.5, 1, 2, 4 GHz (a half period holds at
  least two edges), then at f·2^(k/8),
  k = 1 … 7, above the last pass f, up to the first failure; the rate is
  the highest at which the output still reaches 90 % of its swing in every
  period of the run (a pair: ±0.9 of the stated swing of the corner; the
  CMOS output of the MCML-to-CMOS converter: 90 % of VDD, within 5 % of
  VDD of each rail): the level the output holds 2 % of a period before
  every edge that moves it (a gate's input edges;
  the flip-flop's rising clock edges; the measured latch's opening edges)
  but the first (before it the output holds the state the bench started
  from) must reach it, with alternating signs. (The peak would also count
  the kick of a fast input edge through the gate-drain capacitance:
  0.35 V against 0.30 V on the X8 AND3.) One deck a frequency: each runs
  six periods (latch, flip-flop: twelve) with a step of 2 % of its own
  period. The datasheet's swing is that level at 0.125 GHz. Latch and
  flip-flop: the clock rate of a divide-by-two (flip-flop with Q fed back
  inverted to D; two latches on opposite clock phases in a loop), which
  must also toggle once per clock period.
* **Supply current**, mean and peak-to-peak, of the cell toggling at 1 GHz in
  that bench (for the latch, one of the two).
* **Setup and hold** (latch: against CK falling; flip-flop: against CK
  rising), for D rising and falling, by interval narrowing to below 1 ps
  between -150 and 1000 ps (the X2 flip-flop at ss needs more than 300 ps).
* **Swing** at 0.125 GHz (above), the bias point, area (the view's).

**Summary** (`bench.py summary`), per cell at sf and fs, into the same
files: the first arc (a gate's first input to its first output, the
latch's D -> Q, the flip-flop's CK -> Q) at the nominal point, 150 ps and
4 fF per unit of drive, measured as above; the swing at 0.125 GHz and the
supply current at 1 GHz of the toggle bench (no rate search). Cells
without logic: the DC test, as at every corner.

## Liberty

`char/views.py` writes `lib/pemsyn_<kit name>.lib` for each Liberty corner
(`library (pemsyn_fast_1p32V_m40C)` with `operating_conditions` of the same
name, as the kit's `sg13g2_stdcell_fast_1p32V_m40C`), and for the cells one
kit row high (`docs/slice.md`, Two heights) `lib/pemsyn_r1_<kit name>.lib`
(library `pemsyn_r1_fast_1p32V_m40C`): one file per height and corner, so
that a flow reads the Liberty of the height its rows have; the one-row
cells are characterized like any cell (`make char-all` runs every cell the
views give) from
`char/data`, the cell views (pins, class, logic, area) and the process view
(corner, supply names). It refuses data measured on something else than
the views now state: other signals, class, area, corner conditions, or a
truth table other than the view's logic (then: `make char-all`). Units ns, pF, V, uA, nW; thresholds 50 % for delay and
20-80 % for transitions; `lu_table_template (pemsyn_delay_5x5)` over
`input_net_transition` x `total_output_net_capacitance`.

**Differential pins** appear as their two rails, each a Liberty pin:
`A_P`, `A_N`, `Z_P`, `Z_N`. A netlist connects both rails of every pair
(P to P, N to N), and OpenSTA and OpenROAD time each rail as a net of its
own:

* the function of an output P rail is the view's `logic` over the input P
  rails and CMOS pins, its N rail's the negation. Both are written as the
  sum of the products of their truth table (`char/logic.py` parses and
  evaluates the expression): `Z_P : "A_P&B_P"` for AND2 and `Z_N :
  "(!A_P&!B_P)|(!A_P&B_P)|(A_P&!B_P)"`, `"A"` / `"!A"` for the CMOS input
  of the CMOS-to-MCML converter. (These are the bytes the truth table of
  the model wrote before the views existed; the MUX4's rail functions have
  32 products.) A flip-flop or latch states `ff (IQ, IQN)` /
  `latch (IQ, IQN)` on the clock's and D's P rails (`CK_P`, `D_P`) with
  `Q_P : "IQ"`, `Q_N : "IQN"`;
* every output rail has a timing arc from both rails of each input that
  drives it. The sense flips once for each N rail on the path (`Z_P` from
  `A_N` is negative_unate in the buffer); an N output rail rises when the
  signal falls, so its `cell_rise` is the signal's fall table; a clock arc
  from `CK_N` is `falling_edge`, and setup and hold of `D_N` swap their
  rise and fall values;
* the delay is measured between the crossings of the two rails, which is
  where each rail passes its own 50 % point, since the rails of a pair move
  in mirror; the same for the 20-80 % transition.

`char/sta.tcl` reads the three files in one OpenSTA session, checks that
each holds the library named as the file (`pemsyn_fast_1p32V_m40C` in
`pemsyn_fast_1p32V_m40C.lib`), finds every cell in each, and times a
two-buffer chain (`char/sta_chain.v`) from each input rail to each output
rail; the make target fails on any line of the log with `Warning` or
`Error`.

**Power.** An MCML cell draws a constant tail current whatever it does.
`cell_leakage_power` states it as static power, VDD x the mean supply
current; `internal_power` per output rail and input rail holds the energy of
a transition beyond it (pJ, from the same copies as the delay). It is small
and of either sign: what a cell draws for one edge it largely gives back on
the next.

**Bias pins** VN and VP are not in the Liberty files (they are `USE ANALOG`
pins in the LEF, joined by abutment and through the tap cells like well
ties). VDD and VSS are `pg_pin`s. Fill and tap cells are in the files with
their area, `dont_use` and `dont_touch`.

## Datasheets

`docs/datasheet/<cell>.md`, generated from the same data: function (the
view's `logic` as written, `Z = S ? B : A`; for a latch or flip-flop a
sentence from its class and clock), area,
bias point, measured swing against the stated one, mean supply current and
its ripple, static power, maximum toggle rate, input capacitance of each
rail, setup and hold (latch, flip-flop), and the delay of every arc, rise and
fall, at 1, 4 and 16 fF for a 150 ps input transition, at tt, ss and ff;
then "Skewed corners": the summary at sf and fs beside tt (bias point,
swing, mean supply current, the first arc's delay and transition at the
nominal point). Fill and tap sheets give the DC test at all five corners.
No plots: the tables are short enough to read.

## What CI runs (`make char-test`)

First the unit tests (`char/test_*.py`) and the structural check of every
table of `char/data` at every corner (`tables.py check`; at sf and fs the
summary: one arc at one point, a positive swing and current): every value
present and finite, delays positive and non-decreasing in load at each input
transition, transitions positive and shorter than the settle time the edge
was measured in, axes increasing, input capacitances and supply current
positive, setup and hold present for a latch or flip-flop, a passing DC test
for cells without logic. (Transitions are not held to the Liberty's
`default_max_transition` of 0.8 ns: with slow inputs and large loads every
MUX4 and AND3, the AO21 and the X1 latch, flip-flop and MUX2 (and at ss the
NAND2 and XOR2 X1) give longer ones, up to 1.77 ns at ss (MUX4 X1, S1 -> Z
rise at 800 ps and 16 fF) and 2.10 ns at ff (the same arc at 350 ps and
32 fF); 995 of the 6220 transition entries at tt, 1166 of 6220 at ss and
2440 of 7320 at ff are above 0.8 ns (the ff tables, measured after the
load axes came to scale with the drive, run to 32 fF a unit of drive; tt
and ss, measured before, to 16 fF at every drive, but for the latches and
flip-flops, until the next `make char-all`). That is what the cells do; the `max_capacitance` of 16 fF
the Liberty states for every output is more than those cells can drive
within 0.8 ns, which a `max_capacitance` per cell would have to say.)

Then, for every cell, in parallel with `make -j`: extraction; at every
corner the model check (or the DC test) and the **sample of table points**:
one point of each arc re-simulated, its rise and fall delays and
transitions each within 10 % of the committed table entry (at sf and fs
the summary's one arc at its nominal point). The points of a
cell's arcs run through the cycle

| position | input transition | load |
|---|---|---|
| 0 | 150 ps (nominal) | 4 fF (nominal) |
| 1 | 25 ps (min) | 1 fF (min) |
| 2 | 25 ps (min) | 16 fF (max) |
| 3 | 800 ps (max) | 1 fF (min) |
| 4 | 800 ps (max) | 16 fF (max) |

arc k taking position (d + k) mod 5, where d is the position of the cell's
drive among the process view's drives by factor (X1 0, X2 1, X4 2, X8 3).
So an X1 cell's first arc keeps the nominal point, the MUX2 X1 (arcs A, B,
S -> Z) is sampled at nominal, min/min and min/max, its X8 at max/min,
max/max and nominal, and every function with two or more arcs and four drives has all five
points re-simulated across them (the buffer, inverter and flip-flop, one
arc each, four of them; the converters, one arc and one drive, the nominal
point only). The set is fixed by the views: no randomness, the same points on
every run. All the sampled arcs of a cell go into one deck (each copy with
its arc's own settle time from the table), so the sample costs one ngspice
run a cell and corner, as the single nominal arc did before. All 122 arcs
of a Liberty corner are sampled: 488 of its 12 200 delay and transition
entries at tt and ss (14 640 at ff, whose tables have six loads), 3-4 %;
at sf and fs the 54 summary arcs, all of their entries.

Then once: the planted faults (the select swap must fail the model check;
the halved delay must fail the sample, see "Planted faults"), the Liberty
files and datasheets regenerated from `char/data` into `$(B)/char/views`
and compared byte for byte with the committed ones, and OpenSTA. Any
failing check fails the target. Times of each stage go to
`$(B)/char/times/`, and `make bench` sums them per cell and for the library
in `reports/bench.md`.

With the model check at all five corners and the sample at all five
(`taskset -c 0,1 make -j2 test` from an empty build folder, on the shared
machine): the char-test stages sum to 515 s (extraction 29 s; check and
sample 207 s at tt and ss, 278 s at ff, sf and fs: the model checks 46-56 s
a corner, the samples 55-58 s at tt, ss and ff and 30 s at sf and fs, one
arc a cell), so the three new corners add about 2.3 minutes of wall time on
two cores to a `make test` of about 13 minutes. Before, on 2 cores (`taskset -c 0,1 make -j2 char-test`, layout built,
`$(B)/char` empty, on a shared machine whose other jobs kept the load at
6-8): 154 s and 181 s wall, 157 s and 165 s of CPU (user + system) in two
runs, against 112 s and 125 s wall, 124 s and 134 s CPU when CI
re-simulated the first arc's nominal point only. The sample stages sum to
164 s against 81 s for the single arcs; most of the difference is the
MUX4s (six arcs of up to four conditions each, 8-10 s a corner, against
1.5 s for one arc).

The views are written from committed data, not from a fresh full run,
because the full tables take far longer than CI allows; the sampled
re-simulation is what ties the committed data to the current layout. It
covers one point an arc: a table wrong elsewhere is found only by `make
char-all`. When a cell's layout or the sizing table changes, run `make
char-all` and commit `char/data`, `lib/`, `docs/datasheet/` together.

## Comparison with the kit (`make compare`)

`char/compare.py` measures every drive of the MCML MUX2, XOR2 and DLAT
beside the kit's `sg13g2_mux2_1`, `sg13g2_xor2_1` and `sg13g2_dlhq_1`, and
every drive of the DFF alone (the kit cell it would sit beside is not asked
for; its divide-by-two rate has a target), and writes
`reports/compare.md` with the issue's targets met or missed, and one plot
of the supply current a function (`$(B)/compare/current_<function>.png`,
not committed). It is a benchmark, not part of `make test`; its arithmetic
is unit-tested there (`char/test_compare.py`, `char/test_measure.py`).

    make -j3 lib compare

* **Cells.** Ours: every cell whose function folder is one of
  `COMPARE_FUNCTIONS`, with pins, class and drive from its cell view. The
  kit's: extracted by the same rule as ours (`char/extract.tcl`, Magic with
  the kit's magicrc, devices and every coupling capacitance), read from the
  kit's GDS into `$(B)/char/kit/<cell>/` for measurement only. Its pins are
  our cell's signals renamed by the one table `compare.KIT` (MUX2 A B S Z
  → A0 A1 S X, XOR2 A B Z → A B X, DLAT D CK Q → D GATE Q); the bench stops
  when they are not the ports of the extracted subcircuit, and a
  combinational kit cell must compute our cell's `logic` under that map at
  every input combination (a DC sweep) before it is measured. Its area is
  the SIZE of the kit's LEF.
* **Conditions**, the same for both: the process view's tt corner (1.20 V,
  25 C), 50 ps input edges (0-100 %, from ideal sources: ours differential
  with the corner's swing and bias point as in char, the kit's 0 to VDD),
  each cell's current measured on its own VDD source. Loads: 10 fF on each
  output (each rail of a pair), or a fanout of 1 or 4 copies of the cell
  itself (`Bench.fanout`): the output drives the same input of each copy
  (the data input of a latch or flip-flop, since a clock is driven by a
  clock tree), the copies' other inputs driven as the measured cell's (the
  arc's condition, the clock), their own outputs unloaded. So the load is
  the real input, Miller charge included. (Copies that each drove one
  more copy moved the MUX2 X1 A→Z delay at fanout 4 by 2 %, 395 against
  402 ps, for twice the copies.)
* **Delay** of every arc (search.arc_tables, as char measures it, the worse
  over the arc's extreme conditions), rise and fall, under each load; the
  settle time may double up to 32 ns, since an X1 flip-flop at fanout 4 is
  still 1.4 % of its swing from its level 8 ns after the clock.
* **Maximum toggle rate** under each load, with char's criterion and
  search (`search.reached`, `search.max_rate`): the output holds 90 % of
  its swing before every edge of every period but the first of a six-period
  run (a pair ±0.9 of the stated swing; a CMOS output |V − VDD/2| ≥ 0.9 ×
  VDD/2, within 5 % of VDD of each rail), octave grid then steps of
  2^(1/8). Gates: the first arc's input toggles; the latch: D toggles with
  the clock high (the kit latch has no inverted output for a
  divide-by-two); the flip-flop: the clock of a divide-by-two (Q_N fed
  back to D).
* **Supply current**, mean (time average: the steps are uneven) and
  peak-to-peak ripple over the last two output periods, with the input
  toggling at 1 GHz (six periods) and at the cell's own maximum rate (three
  periods: at full swing the output has left its start after one; MUX2 X1
  and DFF X4 within 0.2 % of six), with a 5 ps time step (a tenth of an
  edge: the kit MUX2's 208 µA ripple is 0.2 % under its value at 2 ps, 1 %
  at 20 ps), and the ripple in dB (20 log10) against the kit cell's under
  the same load. Whether the output reaches its swing at 1 GHz is reported
  beside it, and the ripple target takes its value from the highest rate
  where it does when 1 GHz is too fast.

Time: `make -j3 lib compare` on a clean build folder (pemsyn already
compiled), 3.5 min wall, 10 min of CPU; `taskset -c 0,1 make -j2 compare`
(extractions included, layout built) 5.4 min, on a shared machine. The
flip-flops take longest (40-80 s each: twelve clock periods a run); the
report names the sum and the span of the measuring jobs.

## Upset bench (`make upset`, `make upset-test`)

`docs/upset.md` states the method and the results; it is written from
`char/data/upset.json`, which `make upset` measures: every storage rail and
stack node of every latch and flip-flop (and of the kit latch beside them)
at each check corner, the tail-current sweep of the flip-flop at X4, the
capacitance and fall-time study, the storage spacing. `make upset` reads
its jobs (one a cell, corner and node, run side by side by `make -j`) from
`$(B)/upset/jobs.mk`, which `char/upset.py jobs` writes from the cell views
and the extracted netlists; it reads the cells' classes, storage rails,
drives, tail currents and CDL from the cell views and the corners from the
process view, so it runs unchanged on re-sized cells. Run it and commit
`char/data/upset.json` and `docs/upset.md` whenever a latch or flip-flop
changes.

CI (`make upset-test`, part of `make test`) runs the unit tests
(`char/test_upset.py`), then for the latch and the flip-flop at X1 and X4
the weakest strike of the committed data (node, diffusion, stored state)
again at tt: its bisection, its consistency check (twice the charge flips,
half holds) and its critical charge within 2 % of the data; and it writes
`docs/upset.md` from the data again and compares it byte for byte.
Time on 2 cores (`taskset -c 0,1 make -j2 upset-test`, layout built,
`$(B)/char` and `$(B)/upset` empty, load 4-5 on the shared machine): 29 s
wall, 53 s of CPU, which includes extracting the eight latches and
flip-flops and the kit latch (`make test` extracts them anyway) and the
unit tests; each of the four strikes takes 10-19 s. The full `make -j3
upset` took 45 minutes (131 minutes of CPU): 132 node jobs, the tail
sweep, the study.

