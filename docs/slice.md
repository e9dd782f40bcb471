# The MCML slice

Every pemsyn cell is one slice high. The numbers below are what
`src/slice.rs` derives from the kit's rule table (`sg13g2_tech_default.json`
with `sg13g2_tech_mod.json` merged over it) and track pitches of the kit's
technology LEF; none is typed into the generator.

## Height and grid

* **Height: 18 Metal1 tracks = 7.56 um**, with the kit's horizontal pitch of
  0.42 um (Metal1, Metal3, Metal5). That is exactly two kit CoreSite heights
  (2 x 3.78 um), so an MCML row lines up with every second row of
  sg13g2 standard cells, and converters can sit in a region that mixes both.
* **Rows** are Metal1/Metal3 tracks at y = k x 0.42 um, k = 0..18. **Columns**
  are Metal2 tracks at x = k x 0.48 um, the kit's vertical pitch and CoreSite
  width. The grid router uses these tracks only; the Metal2 and Metal3
  pitch the rules require (0.41 um: 0.19 via + 2 x 0.005 enclosure = 0.20 wire,
  + 0.21 space; 0.19 via + 0.22 via space) is below both, and pemsyn refuses
  to start if a kit LEF pitch is ever below it.
* **Site: `pemsyn_mcml`, 0.96 x 7.56 um (two columns)**, `SYMMETRY Y`.
  Two columns is the narrowest width whose guard-ring side strips clear each
  other (one column leaves 0.18 um between the 0.30 um Activ strips, below
  Act.b = 0.21 um), so every cell is a whole number of two-column sites and
  the one-site fill `mcml_fill1` fills any gap. Written by `pemsyn site`.

## From bottom to top

| y (um) | what | layer, net |
|---|---|---|
| 0 | VSS rail on the cell edge, bottom strip of the P+ guard ring | Metal1 0.21 wide over Activ 0.30 + pSD, VSS |
| 0.42 | NMOS source buses; **Vn bias track** | Metal1; Metal3 0.20 wide, VN |
| 0.685 | NMOS Activ starts (source-bus space plus strap endcap) | Activ |
| up to 2.94 | NMOS gate pads and drain buses (highest drain bus: track 7) | Metal1 |
| 3.33 | top strip of the P+ ring | Activ, pSD, Metal1, VSS |
| 3.36-4.20 | **signal pins**: Metal2 stubs across tracks 8-10 | Metal2, pin + label |
| 3.72 | NWell starts (0.24 past the P+ strip, NW.f; 0.24 before the N+ strip, NW.e) | NWell |
| 4.11 | bottom strip of the N+ ring | Activ, Metal1, VDD |
| from 4.62 | PMOS drain buses, gate pads, Activ (mirror of the NMOS row) | Metal1, pSD |
| 7.14 | PMOS source buses; **Vp bias track** | Metal1; Metal3 0.20 wide, VP |
| 7.56 | VDD rail on the cell edge, top strip of the N+ ring | Metal1 over Activ, VDD |

Rails and the rings' side strips are centred on the cell edges. Abutted
cells (N beside N, N beside FN) lay identical strips on the shared edge;
rows flipped about x (MX) share the rail. Contacts on the horizontal strips
sit midway between columns, one per column, so they repeat across
abutment; contacts on the side strips sit on rows, clear of the corners.

## Guard rings

Each cell has two closed rings. The NMOS devices stand inside a P+
(Activ + pSD) substrate-tie ring tied to VSS; the PMOS loads inside an N+
NWell-tie ring tied to VDD. The rings keep the constant-current MCML
devices apart from the substrate noise of neighbouring blocks, tie every
cell on its own (no well taps are needed), and the VSS and VDD rails are
their outer strips. Ring Activ is one contact wide (0.16 + 2 x 0.07 =
0.30 um), ring and rail Metal1 wide enough to land a Via1 (0.19 + 2 x 0.01 =
0.21 um).

## Bias tracks

Vn (tail gates) and Vp (PMOS load gates) run the whole cell width on
Metal3 on their own tracks, 0.42 um from the rails: Vn on track 1 over the
NMOS sources, Vp on track 17 over the PMOS sources. They join by abutment
along a row. The tap slice `mcml_tap` carries them up to full-height
Metal4 straps (columns 1 and 2) through which the block feeds its rows;
taps stacked in a column of rows join end to end. `block/taps.tcl` places
them so, in columns at a fixed pitch (OpenROAD's `tapcell` staggers them).
**Maximum tap pitch: at least 4288 sites (4.1 mm)**, measured, not a
rule: with a row segment of X8 buffers all switching at once between two
taps, the middle cell's delay stays within 0.8 % of the cell beside a tap
at that length (`make block-tap-pitch`; `docs/block.md`, Taps), so the
Metal3 tracks' resistance sets no practical limit. The demonstrator uses
100 sites.

## Devices

Devices stand in one NMOS row (tail, then every stack level side by side)
and one PMOS row (loads). Three stacked levels need no more height than
one, so level-3 cells fit the same slice. The finger width that fits is
1.615 um in either row: an NMOS Activ starts 0.265 um above its source
track and its gate pad must sit a track below the highest drain track. A
finger wider than that is an error naming the description line: pemsyn
draws every device with the fingers of the sizing table and never folds
one, because a narrower finger is a different device for the models. (An
earlier version folded the 2.0 um tail fingers into 1.0 um ones; after
extraction the X1 buffer then carried 18.8 uA instead of 19.9 uA under the
same bias and swung 0.26 V instead of 0.30 V.) The sizing searches fingers
of 0.30 um (one contact with its Activ enclosure) to 1.60 um only.

Each device is a strip of vertical gates. Source/drain columns carry a
column of contacts and a Metal1 strap; straps join a source bus and a drain
bus on tracks, gates join in a GatPoly bar with one contact under a Metal1
gate pad on a track. A tail's or load's source straps run straight to the
rail. The router reaches every other terminal with a Via1 on a column.

## Resistors and supply landings

rppd resistors (the bias cell) are drawn as the kit draws them: a straight
GatPoly strip whose body lies under SalBlock and the PolyRes marker, a
contact head at each end exactly 0.20 um from the SalBlock (Rppd.c), all in
pSD and EXTBlock. They stand in the NMOS ring after the NMOS devices, in
two lanes: the lower as close to the ring's bottom strip as the EXTBlock
to pSD space (EXTB.c, 0.31 um) allows, the upper one resistor pitch above
(the SalBlock space, Sal.b, sets it: 0.90 + 0.42 = 1.32 um). Each head rises
or falls in Metal1 to a bus on the nearest track.

A terminal on VSS or VDD that is not a source beside its rail (a
resistor's end) is routed like any net, to a Via1 on the ring strip next
to the pin rows: the P+ strip above the NMOS row widens to track 8 for
VSS, the N+ strip below the PMOS row to track 10 for VDD.

## Pins

Signal pins are Metal2 stubs on columns across tracks 8-10, between the
two rings where no device needs the grid. The P and N rail of each input
and output sit on adjacent columns, in the order the description's `pins`
line gives (inputs, then outputs), with one free column between pairs;
the rails of a storage node (the Q of a latch or flip-flop) have a free
column between them too, so that their stubs keep the storage-node
separation below (`place::pin_gaps`). VDD and VSS are the Metal1 rails
(`SHAPE ABUTMENT`), VN and VP the Metal3 tracks: `DIRECTION INPUT` in every
cell but the bias cell `mcml_bias`, whose devices drive them (`DIRECTION
OUTPUT`). The bias cell has no signal pins; it stands in a row like any
cell, and its VN and VP reach the row's tracks by abutment.

### What the LEF shows a router

* **A signal PIN is its Metal2 stub and nothing else.** Every other metal
  of the net (Metal1 device straps, Metal2 drops, Metal3 runs) is `OBS` on
  its layer, with all other metal of the cell, cut clear of the stub so
  that no obstruction covers a pin. When each PIN carried all of its net's
  metal, OpenROAD's detailed router spent 547 of 552 s generating access
  points on it and landed routes on the cells' own Metal3 wiring. In the
  row of six cells of `tests/cases/bias_row.v` pin access took 16 s with
  the whole net in the pin and under 1 s with the stub (bias nets special,
  as below; 56 s and 9 s with them as ordinary nets). With two of every cell in 25 rows and every signal pin connected
  (100 instances, 616 pins, 2 threads) pin access took 6 s and found access
  on every pin; detailed routing then stopped at 2 violations, both at
  `D2_N` of `mcml_mux4_x1`, whose stub has other nets' Metal3 over it on all
  three pin tracks (48 of the 310 stubs of the library have no Metal3 spot
  free for a Via2 on any pin track; the router reaches most of them with a
  Metal2 jog). A Metal3 landing added to the pin where the net's own Metal3
  crosses its stub inside the pin band (45 stubs) was tried and left out:
  the same 2 violations, 0.3 % less wire, 4 % fewer vias, and pin access
  9 s instead of 6 s.
* **VDD and VSS** carry all of their metal, as rails do.
* **VN and VP: `USE ANALOG`, `SHAPE ABUTMENT`.** The port is the Metal3
  track across the cell, and in `mcml_tap` also the Metal4 straps above it,
  where the block feeds the bias; their drops to the device gates are
  `OBS`. They are in neither the Liberty nor the netlist.

### Bias nets in a block

A block sources **`tech/pemsyn_bias.tcl`** after `link_design`, beside the
platform's VDD/VSS global connections. It makes VN and VP **special nets of
type ANALOG** (in DEF: `SPECIALNETS` with `+ USE ANALOG`) and joins every
instance's VN and VP pin to them with `add_global_connection` and
`global_connect`. OpenROAD's global and detailed routers leave special nets
alone, as they leave VDD and VSS; the bias tracks join by abutment along
each row and through the tap cells' straps from row to row.

`add_global_connection` alone would create ordinary signal nets (OpenROAD
warns "Net created for VN, if intended as power or ground net add the
-power/-ground switch"): the global router routes them and the detailed
router generates access points along every track. In a block where they
became 247-pin nets, pin access never ended; in a row of 8 cells with the
bias cell (145 um of track) it had not ended after 20 minutes.
`-power`/`-ground` would make them special too, but as supplies, which a
bias is not (power-grid, IR-drop and voltage-domain tools would take them
for one); `USE POWER` in the LEF has the same fault.

`make lef-bias` proves the convention: `scripts/bias_row.tcl` places the
row of `tests/cases/bias_row.v` (taps, buffers, inverter, AND2), sources
the convention, routes globally and in detail, and passes only if VN and VP
are special nets on every instance with no global-route guide, no pin access
point and no wire, while every signal net is routed without a violation
(about 1 s). Its planted fault (`make lef-faults`) joins them with
`tests/cases/bias_as_signals.tcl` instead, and the test must fail: not
special, 6 guides each, 6 access points each.

### LEF against GDS

`scripts/lef_gds.py` (run by `make readback`) reads every cell's LEF and
GDS with klayout.db and checks, on Metal1 to Metal5: every PIN port
rectangle lies on drawn metal of its own net (nets traced through the
metals and Via1-Via4 from the labels on MetalN.text); every OBS rectangle
lies on drawn metal; every drawn metal shape is covered by PIN ports and
OBS, and every GDS pin shape (MetalN.pin) by the LEF port of the pin whose
label it carries. Layer numbers come from the kit's `layers_def.drc`. Two
planted faults in `mcml_buf_x1` (`make lef-faults`, `scripts/plant_lef.py`)
must fail it: the `A_P` port moved one column pitch onto `A_N`'s stub, and
one Metal2 rectangle dropped from OBS.

## Picture

`klayout -zz -r scripts/snapshot.py -rd gds=build/cells/mcml_buf_x1/mcml_buf_x1.gds -rd png=build/slice.png`
renders a cell with the kit's layer colours (the PNG stays out of git).

## Storage-node separation

The two rails of a latch's or flip-flop's storage node (`storage` in the
description: `Q` of `mcml_dlat_*`, `M` and `Q` of `mcml_dff_*`) are the two
sides of the regenerative pair. **Rule: every shape of the two nets stays
at least 0.42 um from every shape of the other**, on each metal on its own
and on the routing metals (Metal2 and Metal3) together in the plane (one
Metal3 track pitch, `STORAGE_SEPARATION_TRACKS` in `src/slice.rs`). Pin
stubs and Via1 landings count like any wire: the pins of a storage node
sit two columns apart (0.76 um between the 0.20 um stubs; one column, 0.28
um, was the one place the rule did not hold before), and the router keeps
each rail's wires the rule away from the other rail's pin stubs, since
those keep it themselves (`route` module).

Why: in normal operation the two rails move in opposite directions, so
any capacitance between them counts twice (Miller) on each storage node.
It slows the latch's regeneration, lowers its toggle rate and widens its
metastability window, and in the upset study (critical charge by
bisection) it makes the result depend on how the router happened to run
the two wires rather than on the circuit. 0.42 um is more than the gap
between wires on neighbouring tracks (0.22 um on Metal3, 0.28 um on
Metal2), so the rule forbids exactly the two cases that give large
coupling: a parallel run on neighbouring tracks, and one rail crossing the
other. Two tracks (0.84 um) was tried: the router then completed only 2 of
the 8 latch and flip-flop cells (mcml_dlat_x2, mcml_dff_x4), because the
two rails must also reach their pins and the hold pair's devices put their
landings a track apart. Whether the spacing matters for the critical
charge is measured in `docs/upset.md`.

**Every other differential output** gets the same separation from the
router (`cell::output_separation`), for the same Miller reason: without it
the X8 AND3 ran Z_P and Z_N on neighbouring tracks along the cell and
extracted 39.0 fF between them, which made it slower than the X4 (A -> Z
212 ps against 149 ps at tt, 150 ps, 4 fF); with it 1.9 fF (X8 AND2: 16.8
to 0.28 fF). It is not checked from the GDS as the storage rule is.

The router enforces it (a node of one rail is never placed where its
footprint comes nearer than the rule to a node of the other;
`route::Problem::separations`), and `scripts/storage_spacing.py` measures it
from the GDS: it traces each rail with klayout.db from a seed point the
cell view gives, through every metal and via layer, and measures every
shape of both nets, metal by metal and Metal2 with Metal3 in the plane; it
fails below the rule (the cell view's `min_nm`). Measured on the layout
before the pins moved apart, the Q rails of every latch and flip-flop were
0.28 um apart on Metal2 at their stubs, and in five of the eight cells a
Metal3 wire of one rail crossed the other rail's Metal2 (0 um in the
plane): its pin stub in four, its Via1 landing in mcml_dlat_x8; the check
of that time left pin stubs and Via1 landings out and saw none of it. The
router still lets a wire pass a landing of the other rail (the device puts
the landings where they are); the check would now catch it. Now the closest shapes are the hold pair's Metal1, 0.52 um (X1) and
0.69 um apart. Two planted faults (`scripts/plant_storage_fault.py`,
`make faults`) on `mcml_dlat_x1` must both be caught: a routed wire of one
rail stretched towards the other, and one rail's pin stub (drawn and pin
shape) widened towards the other's.

## Abutment array

`scripts/array.py` builds the array the kit DRC checks in CI (in the same
run as the cells, `docs/checks.md`). Rows are stacked with MX flips so
that rails and bias tracks are shared, and tap cells stand at both ends of
every row and after every eight cells. Only geometry near an edge can
interact across it, so the script groups cells by their geometry within a
band of each edge: for NWell the longest NWell rule (NW.b1, 1.8 um) plus
the NWell overhang past the outline (0.39 um), 2.19 um; for every other
layer the longest minimum space of the layers drawn (Sal.b, 0.42 um) plus
their overhang (0.18 um), 0.6 um; both from the rule table in
`build/tech.json` and the cells. Every distinct right edge then stands
beside every distinct left edge (N N), every left beside every left
(FN N) and every right beside every right (N FN); FN beside FN is the
mirror image of N N. The pairs stand in a chain: each edge between two
neighbours is a pair not yet abutted while one is left, so each placed
cell serves two pairs, and of the cells with a given left and right band
the narrowest stands in. The script then checks that its rows abut every
pair and stops if one is missing. A row of every cell in N and in FN
between taps follows. For the 51 cells that is 8 distinct right and 11
distinct left edges, 273 edge pairs in a chain of 475 cells, 16 rows and
592 instances, DRC-clean.

The earlier array placed each pair on its own (A, B and a fill) and put a
tap after every eighth cell counted: one pair in each row of twelve had a
tap between its two cells, so 28 of its 333 pairs were never abutted. It
had 1050 instances and took 154 s of CPU in the kit DRC on 2 cores; the
chain takes 114 s. The literal array of every cell beside every other
(`-rd full=1`) is 17.5 mm long for 35 cells; its DRC did not finish in 15
minutes on 8 cores, so it is not run in CI.
