# PEMSYN

An MOS current-mode logic (MCML) standard-cell library for the IHP SG13G2
open process, and `pemsyn`, the Rust program that generates it.

`pemsyn` reads a symbolic description of a cell function (tail device,
differential-pair levels, PMOS loads, pin order, the drives to build, the
logic; `docs/description.md`), places the devices on a symbolic grid,
routes them with a grid router, and writes per cell GDS (gds21), LEF
(lef21), a Verilog wrapper and a cell view (JSON) the other tools read
(`docs/views.md`), at two slice heights: two kit rows (7.56 um, names
as described; every cell) and one kit row (3.78 um, names ending `_r1`;
the 34 cells whose description's `heights` line lists it; `docs/slice.md`). Every width, space, enclosure and pitch comes from the
kit's own rule table, read at run time from `$PDK_ROOT/ihp-sg13g2`
(`src/rules.rs`). The library is checked with the kit's KLayout DRC and
LVS, extracted with Magic and simulated with ngspice against its Verilog
models, characterized into Liberty and datasheets, compared with the kit's
CMOS cells, and used in a demonstrator block.

## What a fresh machine needs

The image's tools, used where they lie: the IHP kit in `$PDK_ROOT`
(default `/opt/pdk`; the kit `ihp-sg13g2` 0.3.0 below it), KLayout 0.30 and
the kit's Python with the klayout module in `$PYTHON_EXE` (default
`/opt/eda/bin/python3`), Magic 8.3, ngspice 45 (the kit's OSDI models),
Icarus Verilog, Yosys with ABC, OpenROAD and OpenSTA (`sta`), and a Rust
toolchain of 1.85 or newer (edition 2024; tried with 1.95). Cargo fetches the
crates the generator imports from crates.io on the first build. The Python
tools use the standard library only. The benches set `PDK=ihp-sg13g2` for
their own runs, so an environment whose `PDK` names another kit does not
disturb them.

## The two commands

Build the library (every cell's GDS, LEF, Verilog wrapper and cell view into
`build/cells/`, the process view into `build/tech.json`):

    make -j$(nproc) lib

Run the tests:

    make -j$(nproc) test

The test command runs, from a clean clone: the unit and property tests;
read-back of every GDS and LEF and every LEF rectangle against its GDS;
OpenROAD reading every LEF and routing a row with the bias nets left to
abutment; one kit DRC run over a sheet of every cell and the abutment array
(kit rows and a power-grid pattern beside our cells) and one deep kit LVS
run against the hand-written CDL, each with a verdict per cell; planted
faults every check must catch; no cell equal to a kit cell
(`docs/checks.md`); the electrical benches of the sizing table
(`docs/electrical.md`); every cell extracted and checked against its
Verilog model at all five corners (tt, ss, ff, sf, fs), a fixed sample of
Liberty table points re-simulated at tt, ss and ff and the datasheet
summary's point at sf and fs, every table's structure, Liberty and
datasheets regenerated and compared, OpenSTA reading the Liberty
files of both heights with no warning (`docs/characterization.md`); the
demonstrator's netlist regenerated from its RTL, simulated and proved
equivalent, then placed and routed by OpenROAD beside kit CMOS rows with
zero routing violations, its merged GDS clean in the kit DRC and matching
in the kit LVS, extracted and simulated in ngspice against Icarus
(`docs/block.md`); the weakest upset strikes re-run
(`docs/upset.md`); and the release check's own test. `.ci/run` runs it and
prints `reports/unmet.md`, the one list of figures the library misses.

How long it takes (`reports/times.md` has the stages): 22.6 minutes on 2
cores (`taskset -c 0,1 make -j2 test`) and 14.1 minutes on 6
(`make -j$(nproc)` with 6 cores), from a clean clone with the crates
already fetched, the two measured side by side on one 8-core machine. The
longest stages are the kit DRC run over the library sheet (about 5
minutes), the demonstrator's extracted simulation (5-6 minutes on one
core) and its extraction (3 minutes), the sizing benches and the
characterization checks at five corners.

## Other commands

| command | what | time |
|---|---|---|
| `make char-all` | full characterization of every cell at tt, ss and ff and the summary at sf and fs into `char/data`, then `lib/` and `docs/datasheet/` (run and commit after a layout or sizing change) | about 1 hour with 6 jobs on the 8-core machine (two-row cells, shared with other work; the MUX4s about 10 minutes a corner each), 9 minutes more for the 34 one-row cells; on 2 cores about 42 minutes a Liberty corner (ff of the earlier cells, timed alone) |
| `make char-views` | Liberty and datasheets from the committed `char/data` | seconds |
| `make compare` | MUX2, XOR2, DLAT beside the kit's sg13g2_mux2_1, xor2_1, dlhq_1, and the DFF's divide-by-two, into `reports/compare.md` (a benchmark) | about 12 minutes with 2 jobs |
| `make upset` | critical charge of every latch and flip-flop node into `char/data/upset.json` and `docs/upset.md` | about 45 minutes on 3 cores; about 25 minutes with 4 to 7 jobs on the 8-core machine |
| `make -C spice all` | size every level, the bias cell and the converters at all five corners into `tech/sizes.json` and `reports/sizing.md` | tens of minutes |
| `make lef-update`, `make block-update` | copy regenerated LEF and Verilog wrappers, and the demonstrator's netlist, into the tree (CI compares them) | seconds |
| `make bench`, `make times`, `make report` | generation benchmark, stage times of the last run, the cells report, into `build/` | seconds |
| `make release-check` | fails while `reports/unmet.md` lists a figure (no release is cut then) | — |

A picture of a cell with the kit's layer colours:
`klayout -zz -r scripts/snapshot.py -rd gds=build/cells/mcml_buf_x1/mcml_buf_x1.gds -rd png=build/buf.png`.

`docs/adding-a-cell.md` says how to add a function or a drive.

## Layout of the repository

| path | what |
|---|---|
| `src/` | the generator, one module a stage: `rules` (the kit's rule table) and `process` (corners) → `description` (with `logic`) → `place` (with `slice`, `device`) → `route` → `write`; `cell` joins them; `main` is the command line (`pemsyn --help`) |
| `cells/<function>/` | one folder a function: its description listing its drives, the behavioural Verilog model, and per drive the hand-written CDL, the generated Verilog wrapper and LEF (`docs/description.md`) |
| `tech/` | the sizing table (`sizes.json`, found by `spice/`), the site LEF, the OpenROAD convention for the bias nets |
| `spice/` | sizing by simulation: targets, stimulus, measurements, searches, report (`docs/electrical.md`) |
| `char/` | post-layout checks and library views: extraction, stimulus, measurements, searches, Liberty and datasheet writers, the comparison and upset benches (`char/char.mk`, `char/upset.mk`) |
| `char/data/` | measured characterization and upset data (committed; the views are written from it) |
| `lib/`, `docs/datasheet/` | Liberty at the kit's three corners, named as the kit names them (`pemsyn_typ_1p20V_25C.lib`, `pemsyn_slow_1p08V_125C.lib`, `pemsyn_fast_1p32V_m40C.lib`; the one-row cells in `pemsyn_r1_<corner>.lib`); one datasheet a cell (those three corners, and sf and fs summarized) |
| `scripts/` | KLayout read-back, library sheets with the kit DRC and LVS and their per-cell verdicts, abutment array, kit XOR, planted faults, stage timer |
| `block/` | the demonstrator (RTL, committed netlist, bench), the path from single-rail RTL to MCML cells, and its physical flow (OpenROAD Tcl, KLayout merge, kit DRC and LVS, extraction; `docs/block.md`) |
| `tests/` | integration tests; `tests/cases/` inputs we wrote |
| `docs/` | description format, views, slice, electrical design, characterization, checks, upset, block, adding a cell |
| `reports/` | short generated reports; `unmet.md` the figures not met |

Generated layout, extraction output, waveforms and routed results go to
`build/` and are never committed.

## lef21 repair

lef21 0.2 (the published version) writes `MACRO name ;`, `SITE name ;` and
`END site ;` with a semicolon the LEF grammar does not have there, and
`CLASS CORE;` without the space the LEF lexer needs. OpenROAD rejects all
of these. `write::repair_lef21` fixes exactly these lines of lef21's text in
one step; `tests/lef_openroad.rs` reads the result into OpenROAD and also
checks that lef21's raw text is still rejected, so the repair goes once
lef21 is fixed.
