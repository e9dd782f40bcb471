# The demonstrator block and the path from RTL

`block/` holds a small design built from the library and the way it is
built: single-rail Verilog RTL in, a netlist of MCML cells and kit CMOS
cells out, checked by simulation against a reference and proved equivalent
to the RTL; then placed and routed by OpenROAD beside kit CMOS rows, merged
into one GDS and checked by the kit's DRC and LVS (Physical flow, below).

    make block        # everything below, part of make test (about 5 min with -j2)
    make block-sim    # the bench on the RTL and on the committed netlist
    make block-update # after a change of the RTL, the path or the library views
    make block-pnr    # the physical flow alone (route, merge, DRC, LVS, pairs)
    make block-spice  # the routed block extracted and simulated against Icarus
    make block-report # build/block/report.md

| file | what |
|---|---|
| `block/rtl/pemsyn_demo.v` | the demonstrator's RTL, the input |
| `block/netlist/pemsyn_demo.v` | its netlist, the output of the path (committed; CI regenerates it and compares) |
| `block/tb/pemsyn_demo_tb.v` | the bench, with its cycle-level reference |
| `block/views.py` | the library as the path sees it, from the cell views |
| `block/srlib.py` | the single-rail Liberty the mapper reads, generated |
| `block/synth.tcl` | Yosys: RTL to single-rail cells and kit cells |
| `block/expand.py`, `block/liberty.py` | single-rail to rail pairs, converters, sizing, buffer trees |
| `block/formal.py`, `block/equiv.tcl` | formal cell models from the views; the equivalence check |
| `block/flowcheck.py` | no cell spent on inversion |
| `block/block.mk` | the make targets; `block/test_block.py` unit tests |
| `block/pnr.tcl`, `block/taps.tcl` | OpenROAD: floorplan, tap columns, bias cell, grid, placement, fill, routing |
| `block/merge.py` | KLayout: the routed DEF and the cells' GDS into the block's GDS |
| `block/cdl.py` | the LVS netlist from the block's Verilog and the cells' CDL |
| `block/lvs_verdict.py` | the block's LVS verdict |
| `block/pairs.py`, `block/report.py` | every pair's lengths and spacings; the block report |
| `block/tap_pitch.py` | the bench behind the tap pitch (`make block-tap-pitch`) |
| `block/spice_check.py` | the extracted block in ngspice against Icarus (`make block-spice`) |
| `tests/cases/rtl_inversion.v` | an RTL full of inversions, the path's own test |

## The demonstrator

An 8-bit register-and-mux datapath, `pemsyn_demo`, ports `clk`, `rst_n`,
`d[7:0]`, `lda`, `ldb`, `sel`, `q[7:0]`:

    d, lda, ldb, sel ──> CMOS input register (kit, falling edge of clk)
        ──> c2m converters ──> MCML core ──> m2c converters
        ──> CMOS output register (kit, rising edge) ──> q

The MCML core (`pemsyn_demo_core`) holds two 8-bit registers RA and RB,
each loaded from D while its load enable is high and holding otherwise
(a MUX2 in front of each flip-flop: the library's flip-flop has no enable),
an 8-bit MUX2 choosing RB when SEL is high and RA otherwise, and the output
register Y after it. Every rising edge of `clk`:

    Q <= Y;  Y <= SEL ? RB : RA;  RA <= LDA ? D : RA;  RB <= LDB ? D : RB

with D, LDA, LDB, SEL the values applied during the cycle before.

**Why the input register takes the falling edge.** The MCML flip-flops see
`clk` through a converter and a buffer tree, later than the kit flip-flops
see it. Launched on the falling edge, the inputs reach the MCML registers
half a period before the rising edge that captures them and change half a
period after it, whatever that insertion delay. The output register
captures on the rising edge, before the MCML output register (behind its
tree) changes. Reset (`rst_n`) clears the kit registers; MCML flip-flops
have no reset, so RA and RB are unknown until loaded.

**Cells** (the netlist's header lists them; `make block-update` rewrites it):

| cell | count | where |
|---|---|---|
| `mcml_dff_x2` | 16 | RA, RB |
| `mcml_dff_x1` | 8 | Y |
| `mcml_mux2_x1` | 16 | load enables of RA, RB |
| `mcml_mux2_x2` | 8 | the select |
| `mcml_buf_x8` | 4 | clock tree (3 leaves), SEL |
| `mcml_buf_x4` | 3 | clock tree root, LDA, LDB |
| `mcml_c2m_x1` | 12 | D (8), LDA, LDB, SEL, CLK |
| `mcml_m2c_x1` | 8 | Y |
| `mcml_bias` | 1 | the bias of the block |
| `sg13g2_dfrbpq_1` | 19 | input register (11), output register (8) |
| `sg13g2_inv_1` | 1 | clock of the input register |

The clock tree: `c2m` → one `buf_x4` → three `buf_x8`, each driving eight
flip-flops (RA, RB, Y). Supplies and the bias nets VN and VP are not in the
netlist (they are not ports of any model); taps and fills are added by the
physical flow. Every input crosses into MCML through a c2m converter and
every output leaves through an m2c converter; the kit registers on both
sides stand in kit rows of the same block.

## From RTL

A user writes single-rail RTL and marks the modules that are to be MCML
with the attribute `(* pemsyn_mcml *)`; everything else maps to the kit's
CMOS cells. The path, for the demonstrator (`make block-netlist`), with
`KIT_LIB` the kit's typical Liberty
(`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`):

    make lib                                   # the cell views, build/cells/*/*.json
    python3 block/srlib.py --build build --tech build/tech.json --out build/block/pemsyn_sr.lib
    RTL=block/rtl/pemsyn_demo.v TOP=pemsyn_demo SRLIB=build/block/pemsyn_sr.lib \
      KITLIB=$KIT_LIB OUT=build/block/pemsyn_demo.json yosys -c block/synth.tcl
    python3 block/expand.py --json build/block/pemsyn_demo.json --build build \
      --tech build/tech.json --lib lib/pemsyn_typ_1p20V_25C.lib --lib lib/pemsyn_slow_1p08V_125C.lib \
      --lib lib/pemsyn_fast_1p32V_m40C.lib \
      --cmos-lib $KIT_LIB --out build/block/pemsyn_demo.v

**1. A single-rail view of the library, generated** (`block/srlib.py`). One
Liberty cell `<model>_sr` for every function of the library that is logic:
its pins are the cell view's `signals` (one pin a signal, not a rail), its
function the view's `logic`, its area the smallest drive's `area_um2`; a
flip-flop (`class` flipflop) gets an `ff` group on the view's `clock`.
Buffers and inverters (a function whose logic is its input or its
complement) are left out: they are drive, not logic. One more cell,
`pemsyn_swap`, is an inverter of area zero. In MCML an inversion is the two
rails of a signal exchanged, so the mapper may use either polarity of every
input and output for free. Nothing here is written per cell: a new function
in `cells/` is a new Liberty cell after `make lib`.

**2. Mapping** (`block/synth.tcl`, Yosys). `synth`, then for the MCML
modules: flip-flops legalized to plain rising-edge D flip-flops (enables and
resets become logic in front of D), mapped onto the view's flip-flop, and
the logic mapped by ABC's area mapper (`map -a`: the single-rail view has
areas, no timing) onto the single-rail cells and the free inverter. The
other modules map onto the kit (`dfflibmap`, `abc` with the kit's Liberty).
The design is flattened and written as JSON.

**3. Expansion** (`block/expand.py`). Every single-rail signal an MCML cell
drives or reads becomes a pair of rails `<net>_P`, `<net>_N`. A
`pemsyn_swap` becomes no cell: its output is its input's pair with the rails
exchanged, so a cell reading an inverted signal has its `X_P` pin on the
`_N` rail. A signal crossing from CMOS (a kit cell or a port) into MCML gets
one CMOS-to-MCML converter (the converter of the views: `class` converter,
CMOS input, differential output), shared by all its MCML readers; one
crossing back gets an MCML-to-CMOS converter. One bias cell (`class` bias)
is added. Pins come from the views' `signals` and `rails`; the netlist
never names a pin the views do not. Constants cannot enter MCML (the
library has no tie cell): the path stops with an error naming the net.

**4. Drive choice.** Every MCML output must drive no more than the *load
limit* of its cell: the largest load at which every output transition of
the cell's Liberty tables stays within the library's
`default_max_transition` (0.8 ns, the largest input transition the tables
are characterized at), at every input transition of the tables, along each
table row, extrapolated linearly from the last two loads when the row ends
below the limit (an MCML output is an RC: its transition grows linearly
with the load), and the smallest over the Liberty files given (tt, ss and ff).
The Liberty's `max_capacitance` cannot serve: it is the end of the
characterized load range, 16 fF for every drive, and one `mcml_dff_x1`
clock pin alone is 17.4 fF. The load of a net is the sum of the pin
capacitances of its readers, the larger of the two rails, the largest over
the Liberty files; wires are not counted (no placement yet: the physical
flow re-checks). Limits at ss, for example: `buf_x1` 24 fF, `buf_x2` 59,
`buf_x4` 120, `buf_x8` 241; `c2m_x1` 29; `dff_x1` 5.5, `dff_x2` 25;
`mux2_x1` 13, `mux2_x2` 40.

A net whose load exceeds the limit of the *largest* drive of its driver's
function gets a buffer tree, level by level from the readers up: the
readers, in name order, are packed into groups each within a buffer's
limit, the buffers' inputs become the next level's readers, until the
driver's largest drive carries them; the buffer drive of each level is the
one whose whole tree has the least area. Then every cell takes the
smallest drive of its function that carries its loads. A larger cell loads
its inputs more, so both steps repeat from the original readers until no
cell outside the trees changes; if a set of drives comes back, drives may
only grow from then on, which ends. The netlist's header lists every
buffered net with its load and tree. A function with more drives (the X2
and X4 converters) is used as soon as the views list it.

## The bench

`block/tb/pemsyn_demo_tb.v` runs on the RTL and on the committed netlist,
with the cells' models and wrappers (`cells/*/*.v`) and the kit's cell
models (`sg13g2_stdcell.v`, `sg13g2_udp.v`) in Icarus (`-g2005`; the kit
models' specify paths are ignored: the bench is functional, no delays). Its
reference is the datapath at cycle level, written apart from the RTL; after
each rising edge it compares Q with `!==`, so an X or Z from an invalid rail
pair is a mismatch. A value is compared once the reference knows it (RA
and RB start unknown). Two reset cycles, 64 directed cycles (each register
loaded with a walking one and a walking zero while the other holds the
complement, each read through both select values), then 10 000 random
cycles (random data and select, each load enable high one cycle in four):
10 068 cycles, 10 064 compared, on each design. The bench fails unless every
bit of Q was seen at 0 and at 1 through each select value, and each
register was both loaded and held.

## Equivalence

`make block-equiv` proves the committed netlist equivalent to the RTL
(`block/equiv.tcl`). Gold is the RTL; gate is the netlist over formal models
of our cells, written from the views (`block/formal.py`: the view's logic
on the P rails, the N rail its complement, x while any input pair is not
complementary; a flip-flop takes D at the rising edge of its clock's P
rail), and the kit cells' functions read from the kit's Liberty. Yosys
cannot read the behavioural flip-flop model; `make char-test` checks every
model against the same view logic. The x become free values every cycle,
the clocks are made explicit (`clk2fflogic`, so a flip-flop clocked on the
wrong edge differs), all flip-flops start at 0, and ABC's `dprove` proves
the miter's output never rises (induction over corresponding registers).
It takes under a second; ABC's `pdr`, run by hand on the same miter, proves it too.

## What the tests catch

`make block-faults` plants, each in a copy of the netlist: one flip-flop of
RB with its D rails swapped, one of RA with its clock rails swapped (it
captures on the falling edge), one flip-flop input whose N rail is another
net's (an invalid pair). The bench and the equivalence must each fail on
every one. In the inversion test design, one swap undone must fail the
equivalence; a truncated JSON must stop `expand.py` with an error naming
the file and leave no output. `make block-flow` runs the path on
`tests/cases/rtl_inversion.v`: the mapper must have used free inversions
(8 today), the netlist must hold no cell whose function is an inversion,
and it must prove equivalent. `make block-check` fails when the committed
netlist differs from the one the path writes.

## Limits

* No wire load in the sizing, no timing-driven mapping: the path gives a
  correct, sensibly sized netlist; timing closure belongs to the physical
  flow and STA.
* The CMOS side (the kit clock inverter driving 11 flip-flops) is sized by
  Yosys's mapping only. The physical flow runs no repair and no clock-tree
  synthesis (see Physical flow: a repair pass put single-ended kit buffers
  on MCML rails), so it stays as mapped.
* No latch in the MCML mapping view, no tie cell: RTL that needs either in
  an MCML module stops the path with an error.

## Physical flow

`make block-pnr` (part of `make block`) takes the committed netlist
through plain OpenROAD Tcl, KLayout Python and the kit's KLayout decks;
every stage fails `make` on its own verdict.

| step | tool, file | checked |
|---|---|---|
| floorplan, taps, bias cell, grid, pins, placement, fill, routing | OpenROAD, `block/pnr.tcl` (+ `block/taps.tcl`, `tech/pemsyn_bias.tcl`) | placement legal in every row; every signal net routed; zero violations in the detailed router's report; VN and VP special on every instance and never routed |
| merge | KLayout, `block/merge.py` | every cell of the DEF has a layout |
| DRC | kit `run_drc.py --no_density`, deep (`scripts/drc.sh`, `scripts/drc_verdict.py`) | zero markers |
| LVS | kit `run_lvs.py`, deep (`scripts/lvs.sh`, `block/cdl.py`, `block/lvs_verdict.py`) | netlists match, device counts equal; a netlist with one converter's rails swapped must mismatch |
| pairs | `block/pairs.py` (KLayout on the DEF, OpenROAD's wire lengths) | a measurement (below) |

Then `make block-spice` extracts the routed block and simulates it (below).
The report, `build/block/report.md` (`make block-report`,
`block/report.py`), gives area, cells, wire length, the verdicts, the
simulation, every pair and each stage's time; `reports/block.md` is a copy
of one run.

### Floorplan and rows

Nothing about heights, rails or rows is typed. The MCML site
(`pemsyn_mcml`) is read from the site LEF, the kit's site from its cells'
LEF (`CoreSite`); the MCML site must be a whole number of kit sites high
and wide (7.56 = 2 × 3.78 µm, 1.44 = 3 × 0.48 µm), or the flow stops. Row
width: a whole number of tap pitches plus one tap, about the square root of
the MCML cells' area at the target utilisation `BLOCK_UTIL` (0.6), and at
least the bias cell and a tap. MCML rows: as many as the MCML cells need
at that utilisation after the taps. Kit rows: as many as the kit cells need
at the same utilisation, rounded up to whole pairs (one MCML row height),
so that the MCML rows stay on the kit's row-pair grid.

`BLOCK_KIT_ROWS` chooses how the two kinds of row meet:

* `mixed` (the default): for a slice whose rails lie where a stack of kit
  rows has its own (the flow checks it from the tap's and a kit cell's
  LEF: a rail of the same net at every kit row edge, and refuses `mixed`
  otherwise, naming the rails it found). The half-row slice has them: VSS
  on both edges and VDD through the middle, all 0.44 µm, as two kit rows
  R0 and MX. No gap: the kit cells share the lowest MCML row slots, a stack
  of kit rows (a whole number of pairs, at most half the row wide) on the
  left of each slot and an MCML row on the right, abutting it; the MCML
  rows above abut the kit rows' top edge. The power grid follows kit rows
  laid over the whole core, whose edges are every rail, the MCML rows'
  middle ones included. Kit DRC clean and LVS match on the demonstrator
  (6 kit rows in three shared slots, 20 MCML rows).
* `apart`: the kit rows stand below the MCML rows, a gap away, for a slice
  that cannot abut them (the earlier slice: 0.21 µm rails, 1109 kit DRC
  errors when abutted, issue 11). The gap is the least clearance between a
  kit row and an MCML row, `NW.b1` (1.8 µm, the largest NWell space) plus
  our NWell's overhang past the cell edge (none in the half-row slice; it
  was 0.39 µm), from the process view, rounded up to whole kit-row pairs:
  7.56 µm. With the half-row cells it also routes without a violation.

The core starts on the MCML site grid from the die's origin: OpenROAD's
detailed placer aligns sites to the die origin, not to the row, and a
core edge off that grid put every MCML cell half a column off.

### Taps

`block/taps.tcl` (`place_tap_columns`) puts an `mcml_tap` in every MCML row
at x = core left + k × pitch, k = 0, 1, ..., in the row's orientation, as
FIRM instances before placement. A flip about x keeps the straps' x, so the
taps of a column stand on top of each other and their Metal4 VN and VP
straps join from row to row: the rows' bias tracks are all one net, which
the LVS match shows (the schematic has one VN and one VP). Where a FIRM
instance (the bias cell) already stands, the column skips that row.
OpenROAD's `tapcell` staggers taps row by row and cannot do this.

**How far apart may the columns stand?** Between two columns a cell's VN
and VP arrive along the row's Metal3 tracks (0.20 µm wide, 88 mΩ/□ in the
kit's extraction table: 0.44 Ω/µm). They carry no DC current, but every
switching cell kicks charge into them through its tail and load
gate-drain capacitance. `make block-tap-pitch` (`block/tap_pitch.py`)
measures it: a row segment between two taps filled with level-1 X8
buffers (the most tail and load gate per µm of row), all switching at once
from one input (as under a clock tree), 10 fF on each rail, VN and VP from
the bias cell's netlist at both ends, the tracks as resistors between the
cells; tt. The delay of the middle cell against the cell beside a tap, and
the peak-to-peak VN and VP in the middle:

| taps apart | track resistance to the middle | delay by a tap | delay in the middle | VN pp | VP pp |
|---|---|---|---|---|---|
| 77.8 µm (54 sites) | 17 Ω | 50.30 ps | 50.30 ps (+0.00 %) | 3.28 mV | 11.75 mV |
| 155.5 µm | 34 Ω | 50.46 | 50.45 (-0.01 %) | 4.49 | 11.76 |
| 311.0 µm | 68 Ω | 50.59 | 50.58 (-0.03 %) | 5.54 | 11.73 |
| 622.1 µm | 137 Ω | 50.68 | 50.68 (+0.00 %) | 6.45 | 11.75 |
| 1244 µm | 274 Ω | 50.69 | 50.77 (+0.15 %) | 7.13 | 11.66 |
| 2488 µm (1728 sites) | 547 Ω | 50.70 | 50.79 (+0.19 %) | 7.07 | 11.66 |

(The half-row cells at VDD/4, X8 buffers 38.88 µm wide. With the
earlier cells, 64.32 µm X8 buffers, it was +0.80 % at 4.1 mm.) The middle
cell stays within 0.2 % of the delay even 2.5 mm from a tap; VP's ripple
is the same at every length (the bias cell's own), VN's grows with the
track but stays a few mV. **So the bias tracks set no practical limit:
the maximum tap pitch is at least 1728 sites (2.5 mm), longer than any
row a block of this library needs** (the bench stops there). The pitch the
flow uses is a choice, not a limit: `BLOCK_TAP_PITCH` = 67 sites (96.48 µm)
at the least, widened by `pnr.tcl` to the narrowest pitch that holds the
longest MCML cell of the netlist between two columns (the demonstrator's
`mcml_dff_x8`, 263.52 µm, gives 185 sites, 266.40 µm: two columns, both
row ends; the tap is 2.88 / 266.40 = 1 % of the row).
The measurement is at tt and for one segment; the bias cell's own output
impedance, common to every row, is not part of the pitch question.

### Bias cell, bias nets, power grid

The bias cell is placed FIRM at the left of the top MCML row, after that
row's first tap; its VN and VP tracks join the row's by abutment, and the
row reaches the others through the tap columns. `tech/pemsyn_bias.tcl`
makes VN and VP special nets of type ANALOG and joins every instance's VN
and VP pin to them (`docs/slice.md`, Bias nets in a block); the routers
leave them alone, and the flow fails if either router touched them or if
an instance with a VN or VP pin (fill and taps included) is not on them.

Power: a ring around the core on Metal3 (across) and Metal4 (up), and
Metal1 followpins on every rail reaching it: on the kit rail grid over the
whole core (every 3.78 µm, VSS and VDD in turn), as wide as our cells'
rails (read from the tap's LEF: 0.44 µm, the kit's width). Each side of
the ring carries all rows' rail current, so it is as wide as all rails
together (26 rows × 0.44 = 11.44 µm). That is wide metal: its spacing, to
itself and to the core (whose bias tracks and tap straps run beside it),
is the LEF's spacing for its width over a side's run, 0.60 µm; the base
0.21 µm gave M3.f and M4.f in the kit DRC. The ring's Metal4 sides are the
block's VDD and VSS pins. No stripes cross the rows, so each row's rails
are fed from both ends only; stripes with via stacks down to the rails
were not tried. What that costs, estimated from the extracted
simulation's supply current of the earlier X1/X2 netlist (4.46 mA at tt, clocked; the present netlist draws 23.2 mA over 57 rows of 269 µm, 0.41 mA a row, so the drop below grows about 2.6 times; MCML current is
static): 0.22 mA a row on average over the 20 MCML rows, each rail
carrying about one row's current (the middle VDD rail its own row's, each
edge VSS rail half of each neighbour's), Metal1 at 110 mΩ/□ (Magic's
extraction table) over 0.44 × 195.84 µm, fed from both ends: about 1.4 mV
at the middle of a rail, on VDD and on VSS; a row drawing three times the
average loses three times that. Not simulated (the extraction has no wire
resistance).

### Placement, mirroring, fill

Pins: `place_pins` on Metal2 and Metal3. OpenROAD's detailed placer
(and its `check_placement`) takes rows of one site width only ("Site
widths are not equal"), so the rows of one kind are made at a time: global
placement of everything; the kit cells legalised into the kit rows (MCML
cells standing FIRM, parked in the top MCML row, since global placement
puts some of them over the kit rows); global placement again with the kit cells standing;
the MCML cells legalised into the MCML rows; `optimize_mirroring` after
each legalisation (cells flipped about y where it shortens wires); then
each kind of row filled with its own fill cells (`mcml_fill4/2/1`,
`sg13g2_fill_2/1`), the other kind standing. (`filler_placement` on rows
made anew crashes OpenROAD 26Q2; a legalisation pass first rebuilds its
grid.) The flow then checks what `check_placement` would: every instance
in a row of its own site, on the site grid, in the row's orientation or its
mirror about y, no overlaps.

No `repair_design`, no buffering, no clock-tree synthesis: a repair pass
on an earlier block put 68 single-ended kit buffers on individual MCML
rails (clk_p, ld_n, ...) and broke the logic. The netlist's buffers are
the path's (From RTL, Drive choice).

### Routing

Global and detailed routing on Metal2-Metal5, OpenROAD defaults, tracks
from the kit's technology LEF (Metal2 and Metal4 vertical at 0.48 µm,
Metal3 and Metal5 horizontal at 0.42 µm, the grid our pins sit on). The
rails of every storage node carry a non-default rule: the storage
separation (the views' `min_nm`, 0.42 µm) as their spacing on Metal3,
Metal4 and Metal5 (Pairs, below). The detailed router's report must be
empty and every signal net must have a wire.

### Pairs: what OpenROAD can and cannot do

OpenROAD routes nets, not pairs: nothing in the global or detailed router
keeps two nets on the same layers, on neighbouring tracks or at equal
length. What it offers per net is a non-default rule (width, spacing, via
choice) and layer ranges. A non-default rule whose spacing is the storage
separation (0.42 µm), on both rails of every flip-flop output, was tried:
the spacing holds against every other net's shapes too, the readers' own
input stubs among them (the two stubs of an input pair are one column
apart, 0.28 µm, by the library's pin rule) and the fill cells' bias
tracks, and the detailed router did not converge (201 violations after
the first pass, still about 190 in the third optimisation pass; 88 after
three iterations: 55 metal spacing, 33 shorts). It was dropped. A second
try kept each storage pair's P rail as first routed (a net without
global-route guides keeps its wires through the detailed router) and
routed everything else again around obstructions covering the plane
within 0.42 µm of the P rails on Metal2-Metal5, cut back from every pin
(so that nets still reach their stubs) and from the P rails themselves:
the detailed router stayed between 235 and 350 violations over 25
optimisation passes (shorts and spacing against the obstructions where
the rails meet their readers). Not kept either.

A third try, kept: the same rule on Metal3-Metal5 only, Metal2 left at
the default spacing. Metal2 is where the pins are (vertical stubs, 0.28
µm apart on a reader's input pair), so the rule never meets a stub, and
the detailed router converges: 254 violations after the first pass, 0
after the fifth (`pnr.tcl` prints how many rails carry it: 48, the Q_P and
Q_N of the 24 flip-flops). It keeps every storage rail's wires on
Metal3-Metal5 the separation away from every other net's, so no storage
pair runs on neighbouring tracks there any more (the closest on Metal3
were 0.215 µm before; now 0.491 µm, Metal4 0.755, Metal5 0.64). It cannot
keep a crossing out: a spacing rule holds between shapes on one layer,
and a rail on Metal3 crossing the other's Metal2 (or Metal5 over Metal3)
is two layers.

`block/pairs.py` measures every pair as routed: the P and N lengths per
layer (OpenROAD's `report_wire_length`), and the least spacing between
the two rails' routed shapes (wires and via pads, traced through the vias)
on each metal and in the plane of all metals: the union of each rail's
shapes on Metal1-Metal5, flattened, so that one rail crossing the other
on any two metals is 0. For the 24 storage pairs (the Q rails of the
flip-flops, from the cell views' `storage` lists) it compares the plane
spacing with the separation rule of `docs/slice.md`: every shape of the
two rails at least 0.42 µm from every shape of the other, on each metal
and in the plane, which forbids a parallel run on neighbouring tracks and
a crossing, the two cases of large coupling between two rails that move
in opposite directions (Miller: the coupling counts twice on each storage
node, slowing the latch's regeneration and making the upset study depend
on the routing). In the cells the plane is Metal2 with Metal3, all the
metals they route on; in the block it is every metal the router uses.
A crossing with one metal or more between the two (Metal5 over Metal2)
couples less than one on neighbouring metals, but the rule as the library
states it makes no such distinction, and this check does not make one.

With the rule on Metal3-Metal5, 2 of 24 keep the separation in the plane
(1 of 24 without); 17 cross (0 µm in the plane; 20 without): 48 overlaps
of one rail's shapes on one metal with the other's on another, 42 of them
via-pad sized (0.2 µm, one rail's Metal3 over the other's Metal2 near a
pin), six longer, where one rail runs above the other on a metal two
layers up (Metal5 over Metal3 for 15.2, 5.1 and 4.1 µm, Metal4 over
Metal2 for 6.6 and 1.5 µm, Metal3 over Metal2 for 1.6 µm); 5 come within
0.11-0.39 µm. On Metal2 the closest are still 0.275 µm (via landings on
neighbouring pin columns). The price is length balance: the storage
rails detour around each other's neighbours, and the P/N length ratio of
all 64 pairs now lies between 0.45 (y_4, 30.2 against 13.4 µm) and 1.00
(0.62 to 1.00 without the rule); the routed wire length grew from
13446 to 13671 µm and the detailed router's time from 28 to 34 s. This is a figure of `reports/unmet.md`, measured, not a
test that fails `make`. Meeting it needs the pairs routed by something
that knows they are pairs: a pre-route of each storage pair that never
lets one rail cross the other (a planar route of the two rails side by
side, two tracks apart, from the driver's pins to each reader's), or
pin access on a reader that takes the two stubs of a pair at opposite
ends.

### Extracted block

`make block-spice` extracts the merged GDS with Magic as the cells are
extracted for characterization (`char/extract.tcl`: devices and every
net's ground and coupling capacitance, no wire resistance; 1485 devices)
and runs `block/spice_check.py`: one directed stimulus of 12 clock cycles
(two of reset; RA loaded with A5 and 5A, RB with 3C and C3, each read
through both select values) drives the committed netlist in Icarus (the
cells' and the kit's models) and the extracted block in ngspice at tt,
the inputs as CMOS levels with 100 ps edges, a 10 ns clock. Q is read
1 ns before each rising edge; a bit matches when Icarus knows it and
ngspice has it within 10 % of VDD of the same rail. All 12 edges match
(80 known bits; every bit of Q seen at 0 and at 1); the block draws
4.45 mA.

The simulation starts from power-up (VDD ramped from 0 V in 1 ns, `uic`),
with a largest time step of 2 ns (5 ns stopped at 24 ns, "timestep too
small" on an internal node of a flip-flop, once the storage rails carried
their spacing rule and the parasitics changed):
an operating point of the whole block did not converge (gmin and source
stepping both failed on a flip-flop's internal node, 11 minutes, on the
earlier cells). The clock starts 5 us after power-up, once the bias cell
has settled: with the half-row cells VN reaches 0.4810 V at 0.1 us and
0.5053 V (the sizing table's tt point; VP is 0 V in this design) by
0.5 us. The earlier bias took 3.5 us under the block's load, and with the
clock started at once the block mismatched in 7 of 12 edges (VN near
0.2 V, the clock pair swinging 0.1 V): the check fails when the bias is
not there.

### Times

On the development machine with `make -j2` (the stage timer's numbers,
`build/times/`), half-row cells, storage rails with their spacing rule: OpenROAD 35 s
(59 s on a busier machine), merge 2 s, kit DRC 49 s, kit LVS 8 s and its
planted fault 8 s, pairs 2 s; `make block-pnr` about 1.5 min. Extraction
48 s, ngspice 3.2 min (2.7 min on a quieter run; 2.4 min with the 5 ns
step before the rule). `make -j2 block` (the path, the benches and all of
the above) 4.8 min from an empty `build/block`.

### Not yet

* The storage pairs' separation (Pairs, above): a row of
  `reports/unmet.md`.
* Timing (OpenSTA on the routed block) is not run; the ngspice run shows
  the block working at a 10 ns clock at tt, no more.
