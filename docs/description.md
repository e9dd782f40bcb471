# Cell description format

One text file per function, `cells/<function>/mcml_<function>.cell`, gives
a cell for every drive it lists (`mcml_mux2_x1` ... `mcml_mux2_x8`), or a
fill for every width. One statement a line; `#` starts a comment. Keywords may come in any order. pemsyn checks the
whole circuit before it draws anything, and every error names the file and
the line (`cells/x/x.cell:9: ...`).

| statement | meaning |
|---|---|
| `cell NAME` | the function's name (`mcml_mux2`): the module of its behavioural Verilog model, and the stem of its cells' names |
| `drives DRIVE...` | the drives to build, each a row of the sizing table (`X1 X2 X4 X8`); drive `X<n>` gives the cell `NAME_x<n>`, whose tail current and devices are n times X1's. A description without `drives` gives one cell named `NAME`, sized by its entry's only row (the bias cell) |
| `heights H...` | the slice heights the cells are generated at, in half-rows (kit rows): `2` (7.56 um, names as described) and `1` (3.78 um, names + `_r1`; `docs/slice.md`, Two heights); `1:X2,X4,X8` limits a height to those drives. Without it a description gives the two-row cells alone. A height is listed only where its cells route: it is the one place that says which cells exist at each height, and `pemsyn build --height N` refuses a description that does not list `N` |
| `fill SITES...`, `tap SITES` | a slice without devices, this many sites wide (`pemsyn_mcml`, three columns); a fill of several widths gives `NAME<sites>` for each (`mcml_fill1`, `mcml_fill2`...), a tap one cell `NAME`; takes no other statement |
| `logic OUT = EXPR` | the function of output `OUT` of a combinational cell or converter: Verilog operators `~ & ^ \| ?:` and parentheses on input signal names; a differential signal's value is its `_P` rail's. Every output has one, every input is read by one |
| `latch Q D CLOCK`, `flipflop Q D CLOCK` | the function of a latch (`Q` follows `D` while `CLOCK` is high) or a flip-flop (`Q` takes `D` at the rising edge of `CLOCK`) |
| `sizes KEY` | entry of `tech/sizes.json` that sizes this cell (`1`, `2`, `3` stack levels, `latch`) |
| `input SIG...` | differential inputs; `A` means the rails `A_P` and `A_N` |
| `output SIG...` | differential outputs, each rail the drain of a device (in MCML, a `load`) |
| `cmos_input SIG...`, `cmos_output SIG...` | single-ended full-swing CMOS pins (converters) |
| `pins RAIL...` | signal pins left to right; each `X_P` directly followed by `X_N`, a CMOS pin alone; left out only by a cell without signals (the bias cell) |
| `net NET...` | internal nets (the tail node, nodes between stack levels) |
| `tail NET` | a tail NMOS: drain `NET`, gate `VN`, source and bulk `VSS`; a cell of several MCML stages (flip-flop) has one a stage |
| `pair LEVEL SIG SOURCE DRAIN_P DRAIN_N` | a differential pair at stack level `LEVEL` (1 is next to the tail): the device gated by `SIG_P` drains into `DRAIN_P`, the one gated by `SIG_N` into `DRAIN_N`; both sources on `SOURCE` |
| `hold LEVEL SIG SOURCE DRAIN_P DRAIN_N` | a latch's hold pair: a `pair` whose inputs are the latch's own outputs, sized by the hold entry of a latch's sizes (clock, data, hold) |
| `dummy LEVEL SOURCE DRAIN` | a stack device with its gate at VDD (the high input level), sized as the pairs of `LEVEL`; its source must be a drain of the level below. It gives the direct side of a lower pair in an AND-type gate the depth of the full stack (named `MD<level>`, `MD<level>A`...) |
| `load NET` | a PMOS load: drain `NET`, gate `VP`, source and bulk `VDD` |
| `nmos NAME D G S`, `pmos NAME D G S` | a device given by hand (converters, bias cell); bulk is `VSS` / `VDD`; sized by `devices.NAME` of the sizing entry |
| `res NAME PLUS MINUS` | an rppd poly resistor, one straight segment; sized by `resistors.NAME` (`w`, `l` of the body) of the sizing entry; bulk `VSS` |
| `storage SIG` | the rails `SIG_P`, `SIG_N` are a storage node: the router keeps their wires apart (see `docs/slice.md`) |

`VDD`, `VSS`, `VN` and `VP` exist in every cell and reach it by abutment.

## What is checked

* every net named is a global, a rail of a declared input or output, or a
  declared internal net; every internal net joins at least two terminals;
* a pair has both sides (five fields) and its two drains differ;
* each drive is `X<n>` and a row of the sizing table for the cell's entry;
* every output's function is stated once and reads only inputs, and every
  input is read;
* every level stands on the one below: a level-1 pair's source is a tail's
  drain, a level-k pair's source is a drain of a level k-1 pair, and no level
  is skipped;
* every output rail is a device's drain, every input rail a device's gate,
  and `pins` lists exactly the rails, P directly before N;
* `heights` names only slice heights, each once, and only drives the
  `drives` line gives;
* every finger holds a contact column: it is at least Cont wide plus the
  Activ enclosure on both sides (Cnt.a + 2 Cnt.c = 0.30 um), read from the
  rule table;
* sizes exist in the sizing table for this entry, drive and level, on the
  5 nm grid, and every device fits the slice.

## Example: the level-1 buffer

```
cell   mcml_buf
drives X1 X2 X4 X8
sizes  1
input  A
output Z
pins   A_P A_N Z_P Z_N
net    S
tail   S
pair   1 A S Z_N Z_P
load   Z_P
load   Z_N
logic  Z = A
```

The device gated by `A_P` pulls `Z_N` down when `A_P` is high, so `Z`
follows `A`. The inverter is the same circuit with the drains swapped.

Devices are named from the circuit: `MT`, `MT2`... (tails), `M1P`/`M1N`
(level-1 pair, P and N side; `M2AP`, `M2BP`... when a level holds several
pairs), `ML<net>` (load), and given names for `nmos`/`pmos`.

## Naming scheme and files

`mcml_<function>_x<drive>` for logic and converters (`mcml_and2_x4`,
`mcml_c2m_x1` / `mcml_m2c_x1` for the CMOS-to-MCML and MCML-to-CMOS
converters), `mcml_fill<sites>` for fills, `mcml_tap`, `mcml_bias`.

A function's folder `cells/<function>/` holds, side by side:

| file | written by |
|---|---|
| `mcml_<function>.cell` | hand: the description, listing its drives |
| `mcml_<function>.v` | hand: the one behavioural Verilog model, module `mcml_<function>` |
| `<cell>.cdl` | hand: the schematic of each drive (never derived from the layout or the description; LVS compares the layout with it) |
| `<cell>.v` | pemsyn: the wrapper of each drive, module `<cell>` instancing the model |
| `<cell>.lef` | pemsyn: the abstract of each drive |

Committed wrappers and LEF must equal what pemsyn writes (`make lef-check`);
`make lef-update` copies them in. `docs/adding-a-cell.md` walks through adding
a function or a drive.
