# Cell description format

One text file per cell, `cells/<cell>/<cell>.cell`. One statement a line;
`#` starts a comment. Keywords may come in any order. pemsyn checks the
whole circuit before it draws anything, and every error names the file and
the line (`cells/x/x.cell:9: ...`).

| statement | meaning |
|---|---|
| `cell NAME` | cell name, used for GDS structure, LEF macro and file names |
| `drive X1\|X2\|X4\|X8` | drive strength; picks the row of the sizing table |
| `sizes KEY` | entry of `tech/sizes.json` that sizes this cell (`1`, `2`, `3` stack levels, `latch`) |
| `input SIG...` | differential inputs; `A` means the rails `A_P` and `A_N` |
| `output SIG...` | differential outputs, each rail with a `load` |
| `pins RAIL...` | signal pins left to right; each `X_P` directly followed by `X_N` |
| `net NET...` | internal nets (the tail node, nodes between stack levels) |
| `tail NET` | the tail NMOS: drain `NET`, gate `VN`, source and bulk `VSS` |
| `pair LEVEL SIG SOURCE DRAIN_P DRAIN_N` | a differential pair at stack level `LEVEL` (1 is next to the tail): the device gated by `SIG_P` drains into `DRAIN_P`, the one gated by `SIG_N` into `DRAIN_N`; both sources on `SOURCE` |
| `load NET` | a PMOS load: drain `NET`, gate `VP`, source and bulk `VDD` |

`VDD`, `VSS`, `VN` and `VP` exist in every cell and reach it by abutment.

## What is checked

* every net named is a global, a rail of a declared input or output, or a
  declared internal net; every internal net joins at least two terminals;
* a pair has both sides (five fields) and its two drains differ;
* the drive is one of X1, X2, X4, X8;
* every level stands on the one below: a level-1 pair's source is the tail's
  drain, a level-k pair's source is a drain of a level k-1 pair, and no level
  is skipped;
* every output rail has a load, every input drives a pair, and `pins` lists
  exactly the rails, P before N;
* sizes exist in the sizing table for this entry, drive and level, on the
  5 nm grid, and every device fits the slice.

## Example: the level-1 buffer

```
cell   mcml_buf_x1
drive  X1
sizes  1
input  A
output Z
pins   A_P A_N Z_P Z_N
net    S
tail   S
pair   1 A S Z_N Z_P
load   Z_P
load   Z_N
```

The device gated by `A_P` pulls `Z_N` down when `A_P` is high, so `Z`
follows `A`. The inverter is the same circuit with the drains swapped.

Devices are named from the circuit: `MT` (tail), `M1P`/`M1N` (level-1 pair,
P and N side; `M2AP`... when a level holds several pairs), `ML<net>` (load).
