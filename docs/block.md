# The demonstrator block and the path from RTL

`block/` holds a small design built from the library and the way it is
built: single-rail Verilog RTL in, a netlist of MCML cells and kit CMOS
cells out, checked by simulation against a reference and proved equivalent
to the RTL. The physical block flow (placement, bias and tap cells, routing)
starts from the committed netlist.

    make block        # everything below, part of make test (about 15 s)
    make block-sim    # the bench on the RTL and on the committed netlist
    make block-update # after a change of the RTL, the path or the library views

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
physical flow.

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
  Yosys's mapping only; the physical flow's repair and clock tree handle it.
* No latch in the MCML mapping view, no tie cell: RTL that needs either in
  an MCML module stops the path with an error.
