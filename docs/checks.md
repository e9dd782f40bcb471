# Library checks: DRC, LVS, kit XOR and planted faults

The kit's DRC and LVS decks cost seconds to start (reading the deck,
deriving a hundred layers) whatever the layout. One run per cell paid that
51 times for DRC and 47 times for LVS. The checks below run each deck once
over a *sheet* of the whole library and give each cell its own verdict, so
CI (2 cores, one hour for the whole `make -j2 test`) pays the start-up once
without dropping a check.

| target | what | verdict files |
|---|---|---|
| `make drc` | one kit DRC run (`run_drc.py --no_density`, deep mode, main tables and the maximal deck) over every cell and the abutment array of each slice height (`pemsyn_array`, `pemsyn_array_r1`) | `build/drc/<unit>.errors` |
| `make lvs` | one deep kit LVS run over every cell with devices against all their CDLs; the frame check (`scripts/frame_check.py`) of the cells without devices (it traces the substrate as the kit's LVS does: the p-well joins the P+ strips, which is how the two VSS rails of a slice are one net) | `build/lvs/<cell>.result`, `build/frame/<cell>.ok` |
| `make kit-xor` | no cell, and no half of one, equal to a kit standard cell | `build/kit_xor.txt` |
| `make faults` | every planted fault caught by the check meant for it | `build/fault/*/` |

All four are in `make test`. Measured with `taskset -c 0,1` (2 cores) on
a machine shared with other jobs (load about 12 on 8 cores), from built
cells: the per-cell `make -j2 drc lvs` of before (51 DRC runs with 2
threads each, as `run_drc.py` picks on a 2-core machine, the array run,
47 LVS runs, 4 frame checks) took 1127 s (1154 s of CPU); `make -j2 drc
lvs faults kit-xor` takes 371 s (345 s of CPU), the one DRC run 264 s of
it. The scripts read the process view
`build/tech.json` (`rules`, the kit's rule table in um; `layers`, GDS
layer and datatype by the kit's layer name) and the cell views
`build/cells/<cell>/<cell>.json` (`cell`, `width_nm`, `height_nm`,
`devices`, `cdl`), described in `docs/views.md`; no layer number or rule
value is typed into them.

## DRC: one run, one verdict per cell

`scripts/sheet.py` places every cell, and the abutment array
(`docs/slice.md`), in R0 on shelves with empty space between them. The gap
is twice the furthest reach of any rule on the layers the sheet draws:
`scripts/pemsyn_views.py` takes the rule families of those layers in the
kit's table (`Act`, `Gat`, `Cnt`, `pSD`, `NW`, `M1`, `Mn`, ... and `LU`,
the latch-up rules) and their largest value, today LU.a/LU.b, 20 um, so
the gap is 40 um. No check of one cell sees another cell, even a check
that grows both of its layers by its value. The array instances the very
library cells of the sheet (read once, checked to be identical), so the
deck checks each cell alone once and again in every context the array
gives it.

`scripts/drc.sh` runs the kit's deck once and keeps its report;
`scripts/drc_verdict.py` reads it. In deep mode the kit reports each
marker in the cell where it arises. A marker in a cell of the sheet
belongs to that cell; a marker in another cell (a context variant, a
neighbour pair inside the array) is carried up through the references of
the report to a unit or to the top; a marker in the top belongs to the
unit whose extent (its box grown by the reach, extents never overlap)
holds it whole. Every unit gets `build/drc/<unit>.errors` (the count, then
one line per rule), and the run fails if any unit has a violation or any
marker cannot be attributed. It also fails if the kit's run did not
complete (a deck without its completion line, a Python error).

`KIT_MP` (`run_drc.py --mp`) and `KIT_THREADS` (`--density_thr`, which
`run_drc.py` hands to every deck as its thread count; its default is every
core of the machine) are 1: `make -j` already keeps every core busy. On 2
pinned cores, with the machine shared:

* on the half-row slice (the array of 15 rows, 1504 instances, with the
  kit rows above and below and the kit stacks beside), the one DRC run over
  the 59 cells and the array took 4 min 8 s of wall time with `KIT_MP=2`
  (7 min 22 s of CPU), with the development sizes;
* the abutment array alone took 154 s of CPU (main tables 50 s, maximal
  deck 137 s wall). In the maximal deck the derivations before its first
  rule (NW.a: NWell rings, ties, merged wells) take 35 s, LU.a (P+Activ in
  NWell within 20 um of an NWell tie, grown inside the NWell in 0.1 um
  steps) 22 s, LU.d1 (substrate-tie Activ within 6 um of a Cont, grown
  the same way) 23 s, M1.c1 5 s, Cnt.b1 4 s; every other rule under 3 s.
  In the main tables the Cont angle and offgrid checks (9 s, 5 s) lead.
  The cost follows the number of placed cells, whose merged rings, wells
  and rails the LU rules grow through: the array's pairs now stand in a
  chain (`docs/slice.md`), 592 instead of 1050 instances, and its DRC took
  114 s of CPU (main 41 s, maximal 74 s);
* `--mp=2` made the array run cost 235 s of CPU instead of 154 s (each of
  the 40 main tables becomes its own KLayout process that reads the layout
  and the deck again) and did not shorten it on the shared cores;
  `--density_thr=2` did not shorten the array run either (the cells-only
  sheet's maximal deck went from 60 s to 39 s);
* the cells alone took 46 s of CPU, the cells and the array in one run
  176 s against 46 + 154 = 200 s in two runs: one run it is.

## LVS: one deep run, one verdict per cell

For LVS the sheet holds every cell with devices. `scripts/sheet.py -rd
cdl=...` also writes the schematic: every cell's hand-written CDL (the
view's `cdl`) and a top subcircuit instancing each cell on nets of its own,
`<cell>__<pin>`. It copies each cell's pin labels to the top under those
names, so every pin is a pin of the top circuit too. In deep mode the kit
gives the whole sheet one p-substrate (the layout's extent), so the
substrate pin of every cell (the bulk of its NMOS, `VSS`) is one net: its
labels are copied under its own name and the schematic joins those pins.
A one-row cell (`mcml_mux2_x1_r1`) is the same circuit as its two-row
cell: its schematic is the same hand-written CDL, whose `.SUBCKT` line the
sheet's netlist carries renamed to the cell (the view's `schematic` names
the subcircuit; nothing else of the CDL changes).

`scripts/lvs.sh` runs `run_lvs.py --run_mode=deep` once (it exits 0 even
when the netlists differ) and `scripts/lvs_verdict.py` reads the database
(`.lvsdb`, through klayout.db's LayoutVsSchematic) and the log. A cell
matches when

1. the comparer paired its layout circuit with its schematic circuit and
   found them equal,
2. every pin of that pair has the same name on both sides, and
3. where the top was compared, the top nets of its pins pair with the
   schematic nets of the same names and its instance pairs.

(2) is the kit's strict port check (`flag_missing_ports`), which the kit
makes only for the top circuit: alone, a cell is the top; on the sheet it
is not, and the comparer pairs pins by the transistor graph, so a layout
whose pin labels name the wrong nets still pairs (without (2) the planted
A/S swap below matches). It is made for every
cell, because the comparer skips the top as soon as one cell fails. A cell
the comparer cannot match may be flattened into its parent: it then has no
circuit pair and fails by name. The run's own status must agree: a failing
kit run with every cell matched fails too.

Experiment: the 47 library cells and the planted node cut of
`mcml_mux2_x1` (below) in one run: `fault_mux2_x1_cut` mismatches (net T,
devices 1P and 1N) and the 47 others match, the undamaged `mcml_mux2_x1`
among them.

## No cell equal to a kit cell

`scripts/kit_xor.py` compares Activ, GatPoly and Metal1 of every cell, and
of its left, right, bottom and top halves (outline from the cell view),
with every cell of `sg13g2_stdcell.gds` and its halves (outline from the
kit's LEF). Our pieces are taken in the 8 orientations and moved so their
bounding box starts at the origin. Only pairs with the same bounding-box
sides (in either order), polygon count and area on each layer are XORed;
a pair is equal if no layer's XOR holds anything a grid step wide. It
takes 3 s: 255 pieces, 420 kit pieces, no candidate pair today.

## Planted faults

Each fault is a copy under `build/fault/`; the real outputs are never
touched. The DRC faults are new cells placed beside their undamaged
originals (the controls) in one kit DRC run, the LVS faults likewise in
one kit LVS run. The verdict scripts then require each fault cell to be
flagged (DRC: with the expected rule) and each control to be clean.

| fault | made by | caught by | expected |
|---|---|---|---|
| `fault_buf_x1_m1`: a Metal1 rectangle one grid step closer than M1_b to the buffer's metal | `plant_drc.py kind=space` | kit DRC | M1.b in that cell |
| `fault_mux2_x1_m2`: the same on Metal2 (Mn_b) in the MUX2 | `plant_drc.py kind=space` | kit DRC | M2.b in that cell |
| `fault_mux2_x1_gatpoly`: the same on GatPoly (Gat_b), off Activ (in the half-row slice no gate edge of the MUX2 has room beside it: two new rectangles one grid step closer than Gat_b in free space) | `plant_drc.py kind=space` | kit DRC | Gat.b in that cell |
| `fault_inv_x1_abut`: two inverters whose Metal1 comes one grid step closer than M1_b across their shared edge | `plant_drc.py kind=abut` | kit DRC | M1.b in that unit, not in `mcml_inv_x1` (the marker arises in the parent) |
| `fault_inv_x1_contact`: the only Cont of a node removed (a gate contact: its gates float) | `plant_lvs.py kind=contact` | kit LVS | mismatch of that cell |
| `fault_mux2_x1_cut`: the metal of an internal node (the tail node T) cut across | `plant_lvs.py kind=cut` | kit LVS | mismatch of that cell |
| `fault_mux2_x1_swap`: pin labels A_P/S_P and A_N/S_N swapped in the layout | `plant_lvs.py kind=labels` | kit LVS, pin names (2) | mismatch of that cell |
| `fault_buf_x1_cdl`: the CDL's `M1P Z_N A_P` changed to `M1P Z_P A_P` | `plant_lvs.py kind=cdl` | kit LVS | mismatch of that cell |
| `mcml_fill2` with a Metal1 bar from VSS to VDD | `plant_short.py` | `frame_check.py` | short |
| `mcml_dlat_x1` with a storage rail stretched to its complement | `plant_storage_fault.py` | `storage_spacing.py` | violation |
| `fault_kit_copy`: `sg13g2_nand2_1` copied, renamed, mirrored | `plant_kit_copy.py` | `kit_xor.py` | that cell (and no other) equal to a kit cell |

The A/S swap is made in the layout, not in the CDL: it changes which
metal the layout calls A and which S, the metal and devices stay, so the
transistor graph of the layout is the schematic's with two pin names
exchanged. Only a check that the layout's pin names sit on the nets the
CDL gives them can catch it, which is what a pin swap in the layout is.
The CDL fault, by contrast, changes the graph.
