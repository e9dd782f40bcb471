# The MCML slice

Every pemsyn cell is one slice high, at one of two slice heights. The
numbers below are what `src/slice.rs` derives from the kit's rule table
(`sg13g2_tech_default.json` with `sg13g2_tech_mod.json` merged over it) and
track pitches of the kit's technology LEF; none is typed into the generator.

## Two heights

The library has two slice heights (`HEIGHTS` in `src/slice.rs`, the one
place), with the same sizing table, the same half-row plan (at one row
with a narrower guard-strip Metal1, below), the same NMOS finger limits,
and no description per height. Each description lists the
heights its cells are generated at (`heights 2 1`, or `heights 2
1:X2,X4,X8` for some drives; `docs/description.md`); without the line it
gives the two-row cells alone. A height is listed only where every cell
it names routes, so the `heights` lines are the one source of which cells
exist at one row: `pemsyn build` and `pemsyn list` follow them, and
`pemsyn build --height N` refuses a description that does not list `N`.

| height | half-rows | cell names | LEF site | why |
|---|---|---|---|---|
| 7.56 um | 2 | as described (`mcml_mux2_x1`) | `pemsyn_mcml`, 1.44 x 7.56 | two NMOS bands balanced: the stacked logic (two and three levels) fits in half the length, and the router has two half-rows of tracks |
| 3.78 um | 1 | the name + `_r1` (`mcml_mux2_x2_r1`) | `pemsyn_mcml_r1`, 1.44 x 3.78 | exactly one kit row, VSS at the bottom and VDD on top as the kit's cells: it sits in any kit row, in R0 or MX, so converters and small cells stand beside CMOS with no pairing of rows; every device in one NMOS and one PMOS band, so a cell is longer than half its two-row length |

The name suffix is derived in one place (`Height::cell_name`); the cell
view states `half_rows`, `site` and `schematic` (the CDL subcircuit, the
same for both heights: the hand-written CDL of a drive serves both, and the
LVS sheet renames its `.SUBCKT` line for the `_r1` cell, `scripts/sheet.py`).
`pemsyn site` writes both sites into `tech/pemsyn_site.lef`. The one-row
cells have their own Liberty files (`lib/pemsyn_r1_<kit corner>.lib`,
library `pemsyn_r1_<kit corner>`), so a flow reads the height it places;
the demonstrator block uses the two-row cells.

**NWell and nBuLay at one row.** The kit's DRC derives nBuLay from NWell
(its main deck shrinks NWell by 1.495 um and grows it back by 0.495: NWell
more than 2.99 um wide gets nBuLay) and requires two nBuLay pieces to keep
NBL.b (1.5 um). Two kit rows sharing a VDD edge always merge into NWell
that wide, so a kit row's nBuLay runs unbroken. A one-row cell's NWell
merged with a kit row above it (MX) must be as wide with every kit cell,
or the nBuLay under the kit row breaks off beside the cell: with the
NWell edge of the half-row at 2.36 um, a flip-flop above (sg13g2_dfrbp_1,
whose NWell's lower edge reaches 2.215 um above its VSS edge, the highest
of the kit's cells) left 2.985 um, and the abutment array's kit DRC found
NBL.b 0.45 um at the seam of `mcml_c2m_x1_r1` and `sg13g2_xor2_1` under
it. So at one row the P+ guard strip's Metal1 is the Metal1 width (0.16
um) instead of a Via1 landing's (0.21 um): the strip, the NWell edge over
it and the PMOS band stand 20 nm lower (NWell edge 2.34 um, 3.005 um with
the flip-flop above), the NMOS gate/drain line where it is in the two-row
slice (`Slice::new`), and VSS has no landing on the strip at one row (no
one-row cell needs one). The whole plan 5 nm lower was tried first: 2.99
um exactly shrinks to nothing and the marker stayed; 10 nm lower leaves a
level-2 pair finger (0.5 um, source on a bus) no room. Two one-row rows
sharing a VDD edge (2.88 um of NWell) make no nBuLay between them; beside
a kit row over one of them, that is a gap in nBuLay whose width the
placement sets, which no check here covers yet.

### Routing one kit row

In the one-row slice the VDD rail is the cell's top edge, so the signal
pins cannot sit across it: they are Metal2 stubs on the two tracks under
it (tracks 7 and 8, over the PMOS band), on columns where no load lands on
its gate/drain line (track 6) beside them (`place::pin_blocked_columns`).
Track 7 carries Vp on Metal3 and the Metal3 over track 8 at every stub is
kept free for a block router's Via2 (What the LEF shows a router, below),
so the rails leave their stubs on Metal2 downwards. Three things differ
from the two-row slice, each only at one row (the two-row cells are
byte-identical to what they were without them):

* **Metal4 inside the cell.** The router has eight tracks (1-8), two of
  them Vn and Vp on Metal3: six free Metal3 tracks for every horizontal
  run, against fourteen in the two-row slice. At one row it routes on a
  third layer, Metal4, horizontal on the same tracks
  (`Slice::routing_layers`; Via3 from Metal3; width, space, enclosure and
  minimum area from the rule table like Metal2 and Metal3; pemsyn
  asserts that the track pitch holds the Metal4 pitch the rules require). The LEF shows the cell's Metal4 as `OBS`; a block router keeps
  Metal4 over the rest of the row and all of Metal5. The separations
  (storage, outputs, inputs) hold on Metal2 to Metal4 together in the
  plane, and `scripts/storage_spacing.py` measures them so.
* **A VDD landing.** A gate tied to VDD (the dummies of AND2, AND3, AO21,
  NAND2, OR3) is routed to VDD like any terminal. In the two-row slice it
  lands on the VDD rail through the middle; at one row the rail is the
  top edge, so the router lands it on track 8 on a Metal1 strap down from
  the rail (`Slice::vdd_strap`: the wire width, from the Via1 pad into
  the rail), on a column free of pins where the strap keeps the Metal1
  space from every device's metal.
* **Output pins a column apart.** The two pins of every differential
  output keep the output separation as a storage node's do (one free
  column, `place::pin_gaps`): from adjacent columns the two rails would
  run down a column apart on Metal2, nearer than the separation the
  router keeps between them (`cell::output_separation`). An earlier
  version let them run side by side instead; that loosening is gone, and
  every one-row cell keeps the same separations as the two-row cells
  (`coupling_separation` in its view).

**What routes** (tech/sizes.json, `make lib`): 34 of the 59 cells, listed
by the descriptions' `heights` lines: BUF X1-X8, C2M X1-X4, INV X2-X8,
M2C X2 and X4, AND2, NAND2, OR3, MUX2 and XOR2 X2-X8, AND3 X4 and X8,
AO21 X8, the three fills and the tap. What does not: every X1 of a logic
function but BUF (AND2, AND3, AO21, INV, MUX2, NAND2, OR3, XOR2) and M2C
X1, AND3 X2, AO21 X2 and X4: an output or input rail finds no way from
its stub past the other rails' stubs and the loads' landings beside them
(the X1 cells are the shortest, so their pins stand over the devices
they reach; the pins shifted up to four columns either way did not route
any of the twelve, nor did ten more sites of width instead of four the
X1 of AND2, INV, MUX2, NAND2 and XOR2);
MUX4 (all drives), DLAT and DFF (the two rails of a storage node meet the
storage rule nowhere: a landing's Metal2 comes within 0.42 um of the
other rail), and the bias cell (its net `nb`). `reports/unmet.md` lists
it.

Area, one row against two (`reports/cells.md`): 8437 against 9373 um2 for
the 34 cells (0.90); one-level cells gain most (BUF and INV X2-X8 0.62 to
0.65, the fills and the tap 0.50), because the two-row slice leaves a band
nearly empty when a cell has one level; the stacked cells come out even
(AND2, NAND2, OR3, AND3, AO21 0.91 to 1.00; MUX2, XOR2 0.82 to 0.86),
being about twice as long. No delay of a one-row cell is measured on this
layout yet: their characterization (`make char-all`) is the lead's next
run.

## Height and grid

* **A slice is two half-rows, each exactly one kit row** (3.78 um, the
  kit's CoreSite height, read from the kit's cell LEF): **height 18 Metal1
  tracks = 7.56 um**. The lower half-row has its VSS edge at the bottom and
  its VDD edge on top; the upper one is its mirror image about y = 3.78. So
  **VSS runs along both cell edges and VDD through the middle** (y = 3.78),
  exactly where two kit rows stacked R0 then MX have their rails: a kit row
  abuts an MCML row above and below (sharing a VSS edge) in either
  orientation, and a stack of two kit rows stands beside MCML cells in the
  same 7.56 um. The number of half-rows is the slice height (`Height` in
  `src/slice.rs`); the plan below is drawn per half-row, and the one-row
  slice is its lower half-row alone (VSS bottom, VDD top).
* **Rows** are Metal1/Metal3 tracks at y = k x 0.42 um, k = 0..18. **Columns**
  are Metal2 tracks at x = k x 0.48 um, the kit's vertical pitch and CoreSite
  width. The grid router uses these tracks only; the Metal2 and Metal3
  pitch the rules require (0.41 um: 0.19 via + 2 x 0.005 enclosure = 0.20 wire,
  + 0.21 space; 0.19 via + 0.22 via space) is below both, and pemsyn refuses
  to start if a kit LEF pitch is ever below it.
* **Site: `pemsyn_mcml`, 1.44 x 7.56 um (three columns)**, `SYMMETRY Y`
  (`pemsyn_mcml_r1`, 1.44 x 3.78 um, for the one-row cells: the same
  columns for the same reasons).
  No guard strip reaches a cell's side any more, so the rings no longer set
  the site. What does: a cell between two neighbours whose NWell reaches
  past their sides (the kit's cells reach 0.24 to 0.30 um, their N+ strip's
  NW.e enclosure, from 1.6 um above their VSS edge, lower than ours at 2.36
  um) must leave no notch narrower than NW.b (0.62 um) between them under
  our NWell: three columns leave 1.44 - 2 x 0.30 = 0.84 um, two left 0.36 to
  0.48 um, which the kit DRC of the abutment array flagged. Three columns
  also hold the minimum area of what every cell carries across its width (a
  bias track alone needs 0.72 um, M3.d; a rail strip's pSD 0.69 um, pSD.k).
  Every cell is a whole number of sites and the one-site fill `mcml_fill1`
  fills any gap. Written by `pemsyn site`.

## From bottom to top

The lower half-row, from its VSS edge (the upper half-row is the mirror
image about y = 3.78, the NWell one band across both). A bus that is not on
a track is reached from the nearest track (see Devices).

| y (um) | what | layer, net |
|---|---|---|
| 0 | **VSS rail**, the kit's width, centred on the edge; P+ strip under it, a contact at every column midpoint | Metal1 0.44 (-0.22..0.22), Activ 0.30 + pSD 0.36, VSS |
| 0.42 | **Vn bias track** (track 1) | Metal3 0.20, VN |
| 0.48 | NMOS Activ of a device whose source is VSS (pSD.j: 0.30 from the strip's pSD) | Activ |
| 0.545 | source bus of an NMOS whose source is not VSS (M1.e: 0.22 from the wide rail); reached on track 1 | Metal1 0.21 |
| 0.81 | NMOS Activ of such a device | Activ |
| 1.58 | **NMOS gate/drain line**: the GatPoly bar joining the gates, its contact at the left end under a Metal1 pad, and the drain bus beside it (track 4) | GatPoly, Metal1 |
| 1.97 | **P+ guard strip** over the NMOS band, a contact at every column midpoint; VSS landing (track 5) | Activ 0.30, pSD, Metal1 0.21, VSS |
| 2.36 | NWell edge (NW.f: 0.24 from the P+ strip) | NWell |
| 2.405 | **PMOS gate/drain line** (track 6) | GatPoly, Metal1 |
| 2.67 | far Activ edge of every PMOS (NW.c: 0.31 inside the NWell) | Activ, pSD |
| 2.94 | **Vp bias track** (track 7) | Metal3 0.20, VP |
| 2.97 | PMOS Activ edge of a device whose source is not VDD; its source bus at 3.235 (track 8) | Activ, Metal1 |
| 3.30 | PMOS Activ edge of a device whose source is VDD (pSD.i 0.30 + pSD.d1 0.03 from the N+ strip) | Activ |
| 3.36-4.20 | **signal pins**: Metal2 stubs across tracks 8-10 | Metal2, pin + label |
| 3.78 | **VDD rail**, the kit's width; N+ strip (NWell tie) under it; VDD landing (track 9) | Metal1 0.44, Activ 0.30, VDD |
| 5.20 | NWell ends (mirror of 2.36) | NWell |
| 5.59, 5.98 | upper P+ guard strip, upper NMOS gate/drain line | |
| 7.56 | **VSS rail** (mirror of y = 0) | Metal1 0.44, VSS |

Rails and the strips under them run the full width of the cell and end at
its sides, as the kit's do, so rows of either library abut; their pSD and
the NWell reach past the sides (0.03 and NW.e 0.24 um), as the kit's do.
With the platform's followpins (0.44 um Metal1 on every kit row edge) over
the row, the followpins lie exactly on the rails.

## Guard strips

Each NMOS band lies between two P+ (Activ + pSD) strips tied to VSS: the
strip under its VSS rail and the **P+ guard strip** between it and the
NWell. The PMOS band lies between the NWell's edge and the N+ strip under
the VDD rail (the NWell tie). Both P+ strips carry a contact at every
column midpoint, so the substrate is tied every 0.48 um along the row, as
are the N+ strips in the NWell; no cell needs well taps.

The strips are open at the cell's sides: the P+ guard strip's Activ stops
0.72 um inside each side (`Slice::strip_inset`), and two Metal1 straps,
0.09 um inside the sides, tie its Metal1 to the VSS rail. A closed ring
would need P+ side strips at the cell's edge, and the kit's cells, standing
beside ours, reach past their edge with NWell by 0.24 to 0.30 um (NW.e, their N+
strip's enclosure) from 1.6 um above their VSS edge, where a P+ tie must
keep NW.f (0.24 um) from it; the inset allows a neighbour's NWell one
column (0.48 um) past its side: 0.48 + 0.24 = 0.72 um. The old slice had
closed rings whose side strips were shared across the edge; beside kit cells
they overlapped the kit's NWell. pSD covers each PMOS band across the cell,
from the guard strip to pSD.d1 (0.03 um) short of the N+ strip, as the
kit's cells cover theirs.

Devices keep the longest space of the placer's rule pairs (0.42 um, Sal.b)
from the sides (a marker beyond the outline in the placer's spacing
check): whatever stands beside, ours or the kit's, meets only the slice's
own strips within a space rule of the edge.

Why the strips at all: the constant-current devices of MCML put little
noise into the substrate themselves, but the pairs must not pick up the
substrate noise of CMOS blocks around them; the P+ guard strip separates
every NMOS band from the NWell and the PMOS band of its half-row, and the
rails' strips separate it from the rows above and below.

## Bias tracks

Vn (tail gates) and Vp (PMOS load gates) run the whole cell width on
Metal3, **one track each**: Vn on track 1 over the lower NMOS band, where
every tail (and every device gated by Vn) stands, Vp on track 7 over the
lower PMOS band, clear of the pin tracks. They join by abutment along a
row. The tap slice `mcml_tap` carries them up to full-height Metal4 straps
(columns 1 and 2) through which the block feeds its rows; taps stacked in a
column of rows join end to end. `block/taps.tcl` places
them so, in columns at a fixed pitch (OpenROAD's `tapcell` staggers them).
**Maximum tap pitch: at least 1728 sites (2.5 mm)**, measured, not a
rule: with a row segment of X8 buffers all switching at once between two
taps, the middle cell's delay stays within 0.2 % of the cell beside a tap
at that length (`make block-tap-pitch`; `docs/block.md`, Taps), so the
Metal3 tracks' resistance sets no practical limit. The demonstrator uses
67 sites (96.48 um).

## Devices

**Bands.** Each half-row has an NMOS band (between its VSS edge and its P+
guard strip) and a PMOS band (in the NWell, towards its VDD edge)
(`place::assign_bands`): tails and devices gated by Vn stand in the lower
NMOS band beside the Vn track; every other NMOS device follows in the
description's order, the two sides of a pair together, into the NMOS band
least filled so far, so that the two bands, the wider of which sets the
cell's width, come out even. Loads stand in the PMOS band of the half-row
whose NMOS band holds the drains they load, beside them; devices given by
hand and resistors go where their band is least filled. In a band devices
stand left to right in that order, the two sides of a pair side by side,
and loads in the order of the drains they share, so that the rails of an
output need not cross between the bands. Where the balanced bands do not
route, the placer tries the bands by stack level (the first level beside
the tails when higher levels exist, the rest in the other band).

**Drawing.** Each device is a strip of vertical gates. Source/drain columns
carry a column of contacts and a Metal1 strap. The gates join in a GatPoly
bar beyond the Activ, with one contact at its left end under a Metal1 gate
pad, and **the drain bus runs on the same line** over the bar, beside the
pad (the first drain strap keeps M1.b from the pad): one line serves gate
and drain, which the half-row's height needs. A source on the band's rail
net (VSS for NMOS, VDD for PMOS) runs its straps straight to the rail; any
other source has a bus between the rail and the Activ, 0.545 um from the
edge. Buses lie where the rules put them, not on tracks: the router
reaches a bus on the nearest track and draws its Via1 on the bus, with
Metal2 from the track to it. No bus is more than 0.17 um from its track
(`Slice::max_offset`: two such landings two tracks apart still keep the
Metal2 space), which pemsyn asserts for every line of the plan.

**Shared diffusion.** The two sides of a pair (and two loads) standing
next to each other in a band with the same size, source and an even finger
count are drawn in one Activ: the source column between them is shared,
the second side's gate bar runs to a contact at the right end, and the two
drain buses keep the Metal1 space (the storage rule where they carry both
rails of a storage node) between them. With the electrical helper's draft
sizes this takes the MUX2 X1 from 98.0 to 87.1 um2 and the library from
18115 to 17026 um2 (all cells but the bias cell).

**Finger limits** (`pemsyn tech`: `finger_min_nm`, `finger_max_nm`, the
widest drawn, and `finger_max_by_class_nm`):

| device | widest finger | set by |
|---|---|---|
| NMOS, source on VSS | 0.835 um | Activ from 0.48 (pSD.j from the rail strip's pSD) to 0.265 below the gate/drain line at 1.58 (its source straps keep M1.b from the drain bus) |
| NMOS, source not VSS | 0.505 um | the source bus keeps M1.e (0.22) from the 0.44 um rail: Activ from 0.81 |
| PMOS, source on VDD | 0.630 um | Activ from 0.48 below the VDD edge (pSD.i + pSD.d1 to the N+ strip) to NW.c inside the NWell |
| PMOS, source not VDD | 0.300 um | source bus as for the NMOS; one contacted finger |
| any, narrowest | 0.300 um | Cont + 2 x Cnt.c: one contacted column |

A half-row must hold, rail to rail: the rail's clearance, an NMOS device,
the P+ guard strip (0.30 um of Activ with Metal1 for VSS landings, 0.39 um
from the gate/drain line), NW.f, NW.c and a PMOS device. NMOS and PMOS share
what is left: an NMOS finger on VSS plus a PMOS finger on VDD is 1.465 um
in all. The split (the NMOS gate/drain line at 1.58 um) is the highest that
still gives a PMOS whose source is not VDD (the bias cell's cascodes) one
contacted finger. L is not limited by the slice; it sets the gate pitch.

pemsyn draws every device with the fingers of the sizing table and never
folds one, because a narrower finger is a different device for the models.
(An earlier version folded the 2.0 um tail fingers into 1.0 um ones; after
extraction the X1 buffer then carried 18.8 uA instead of 19.9 uA under the
same bias and swung 0.26 V instead of 0.30 V.) A finger wider than its
class allows is an error naming the description line and the limit.

## Resistors and supply landings

rppd resistors (the bias cell) are drawn as the kit draws them: a straight
GatPoly strip whose body lies under SalBlock and the PolyRes marker, a
contact head at each end exactly 0.20 um from the SalBlock (Rppd.c), all in
pSD and EXTBlock. One lane runs along each NMOS band, as close to the rail's
strip as the EXTBlock-to-pSD space (EXTB.c, 0.31 um) allows, moved into
reach of a track; each head carries a Metal1 bus along the body's line,
where the router lands.

A terminal on VSS or VDD that is not a source beside its rail (a
resistor's end, a drain on a supply) is routed like any net, to a Via1 on
a P+ guard strip (VSS, tracks 5 and 13) or on the VDD rail (track 9), on
any column free of pins.

## Pins

Signal pins are Metal2 stubs on columns across tracks 8-10, centred on the
VDD rail, where no device lands (a PMOS whose source is not VDD has its
source bus on track 8 or 10, and the router then keeps it off pin columns). The P and N rail of each input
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

(The timings below were measured on the earlier slice, 0.21 um rails and
pins between the rings; the LEF is written the same way on this one, and
`make lef-bias` routes its row without a violation.)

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
  three pin tracks. **Every stub now keeps a landing from above:** the
  cell router leaves the Metal3 node over the middle of each stub, and its
  two neighbours along the row, to no net, so a Via2 with its Metal3
  landing fits on every signal pin clear of the cell's Metal3 by the
  Metal3 space (before, 88 of the 354 stubs had no such spot and a block
  router reached them with Metal2 jogs, one of which, into the 0.55 um gap
  between a stub and another net's Metal2 below it, left the one violation
  of `make lef-bias` on the half-row cells). `scripts/lef_gds.py` checks it
  on every pin from the GDS (`docs/checks.md`).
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
label it carries; and every signal pin can take a Via2 from above whose
Metal3 landing clears all drawn Metal3 by the Metal3 space (via size,
enclosures and space from the rule table). Run on the cells before this
check existed it names 88 stubs. Layer numbers come from the kit's `layers_def.drc`. Two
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
and on the routing metals (Metal2 and Metal3, and Metal4 at one row)
together in the plane (one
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

**Inputs** (`cell::separations`, `Coupling`): the X8 XOR2 extracted 19 fF
between A_N and A_P and 18 fF between A_N and Z_P (about 6 fF per A rail at
X4): the router had run the two rails of an input, and an input beside an
output, side by side along the cell. The router now also keeps the two
rails of every differential input one track apart and, where the cell
routes with it, every input rail from every output rail. It tries the
strictest level first at each width, then the input pairs alone, then
neither, and the cell view records the level that held
(`coupling_separation`). With the development sizes of this slice 21 cells
keep inputs from outputs too, every other logic cell keeps its input pairs
apart, and only the four MUX4 drives route with neither. A unit test
(`route::tests::input_rails_do_not_run_side_by_side`) routes two input
rails from adjacent pins to adjacent gates at the far end of a cell: the
unconstrained routes run side by side, the separated ones keep one track
everywhere but at the gate landings.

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
the landings where they are), and on the half-row slice a landing's Via1
sits on its bus, off the track, with Metal2 reaching it: pemsyn therefore
measures the drawn Metal2 to Metal4 of both rails in the plane before it
accepts a routing, and refuses one below the rule like one that does not
route (two flip-flops needed another pin arrangement). The hold pair's gate
and drain, on one line in the half-row's devices, keep the rule between
the gate pad and the drain bus (0.42 um instead of M1.b). Now the closest
shapes of every storage node are that Metal1, exactly 0.42 um. Two planted faults (`scripts/plant_storage_fault.py`,
`make faults`) on `mcml_dlat_x1` must both be caught: a routed wire of one
rail stretched towards the other, and one rail's pin stub (drawn and pin
shape) widened towards the other's.

## Abutment array

`scripts/array.py` builds the array the kit DRC checks in CI (in the same
run as the cells, `docs/checks.md`). Rows are stacked with MX flips, and
tap cells stand at both ends of every row and after every eight cells.
Only geometry near an edge can interact across it, so the script groups
cells by their geometry within a band of each edge: for NWell the longest
NWell rule (NW.b1, 1.8 um) plus the NWell overhang past the outline, for
every other layer the longest minimum space of the layers drawn plus their
overhang; both from the rule table in `build/tech.json` and the cells.
Every distinct right edge then stands beside every distinct left edge (N
N), every left beside every left (FN N) and every right beside every right
(N FN); FN beside FN is the mirror image of N N. The pairs stand in a
chain: each edge between two neighbours is a pair not yet abutted while
one is left, so each placed cell serves two pairs, and of the cells with a
given left and right band the narrowest stands in. The script then checks
that its rows abut every pair and stops if one is missing. A row of every
cell in N and in FN between taps follows.

**Beside the kit's rows** (issue 11): of the cells showing each distinct
left and right band, the narrowest is placed in a row with a row of kit
cells above and below it (sharing its VSS edges), once with our
row in R0 and once in MX, and between every two of them, and at both ends,
a kit stack: a kit row in R0 under one in MX in the same 7.56 um. The kit
cells (inverter, NAND2, MUX2, flip-flop with reset, XOR2, AOI21, latch,
buffer, tie, decap, fills; flipped and not) are instanced from the kit's
GDS for this check only and never enter the library. Over every row of the
array lie the ihp-sg13g2 platform's Metal1 followpins (0.44 um, the kit's
rail width read from its LEF, on every kit row edge, as `pdn.tcl` of the
platform draws them). The script fails if Metal1 then joins a VDD followpin
to a VSS one (a short; the old slice had VDD on its top edge, so a kit stack
beside it joined the kit's VSS rail to our VDD rail). Across a VSS edge our
cells and the kit's differ only beyond their rails' strips, further apart
than any space rule reaches, so the cells standing for every side band
also stand for every top and bottom edge.

With the development sizes: 3 distinct right and 13 left edges, 217 edge
pairs in a chain of 443 cells, 14 cells beside kit stacks under and over
kit rows, 15 rows, 1504 instances and 41 followpins, DRC-clean and without
a short; with the electrical helper's draft sizes (23:18) the same, 1214
instances. On the old slice the same kit rows gave 1109 errors (M1.b 974,
M1.e 135), the followpins 1233.

The one-row cells have an array of their own (`-rd height=1`,
`pemsyn_array_r1` on the same DRC sheet): the same chain of edge pairs in
rows stacked R0/MX, then the cells standing for every side band in a row
between kit rows, once in R0 (kit rows in MX above and below, sharing its
VSS and VDD edges) and once in MX (kit rows in R0), with single kit cells
of the same orientation beside them in the row, and the followpins over
all.

The earlier array placed each pair on its own (A, B and a fill) and put a
tap after every eighth cell counted: one pair in each row of twelve had a
tap between its two cells, so 28 of its 333 pairs were never abutted. The
literal array of every cell beside every other (`-rd full=1`) is not run in
CI.
