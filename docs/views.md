# What pemsyn tells the other tools

pemsyn knows every fact about a cell and about the process that the Python,
Tcl and Make side needs. It writes them as JSON, so no tool parses LEF text,
Verilog comments or the description again.

## The cell view: `build/cells/<cell>/<cell>.json`

Written beside the GDS and LEF by `pemsyn build`, from the description and
the sizing table. Lengths in nm unless the key says otherwise.

| key | what |
|---|---|
| `cell` | cell name (GDS structure, LEF macro; `_r1` after the schematic's name for the one-row height) |
| `schematic` | the CDL subcircuit of the cell, the same at both heights (`mcml_mux2_x1` for `mcml_mux2_x1_r1`) |
| `half_rows`, `site` | the slice height in kit rows (2 or 1) and its LEF site (`pemsyn_mcml`, `pemsyn_mcml_r1`; docs/slice.md) |
| `function` | the function folder, `cells/<function>/` |
| `folder` | that folder, relative to the repository (`cells/mux2`) |
| `model` | the behavioural Verilog module of the function (`mcml_mux2`), in `<folder>/<model>.v` |
| `cdl` | the hand-written CDL of this drive, relative to the repository (`cells/mux2/mcml_mux2_x1.cdl`), the same at both heights |
| `verilog` | the Verilog files of this cell, relative to the repository: the function's behavioural model and this drive's wrapper (`["cells/mux2/mcml_mux2.v", "cells/mux2/mcml_mux2_x1.v"]`); the wrapper module is named as the cell |
| `lef` | the committed LEF of this drive (`cells/mux2/mcml_mux2_x1.lef`) |
| `drive` | the drive, a row of the sizing table (`X1`); `null` for fill and tap |
| `drive_factor` | the number of the drive (`X4` → 4): tail current and device widths scale with it |
| `class` | `combinational`, `latch`, `flipflop`, `bias`, `converter` or `passive` |
| `logic` | `{output: expression}` for combinational cells and converters: Verilog operators `~ & \| ^ ?:` on the signal names; for a latch or flip-flop `{Q: "D"}` with `clock` |
| `clock` | the clock signal of a latch (transparent while high) or a flip-flop (rising edge); absent otherwise |
| `signals` | the signals in pin order: `{name, direction: input\|output, differential, rails}`; `rails` is `[X_P, X_N]` or `[X]` |
| `supplies` | `["VDD", "VSS"]` |
| `bias` | `[{name: VN\|VP, direction}]`: `output` for the bias cell, which drives the tracks, `input` for every other cell |
| `storage` | storage nodes of a latch or flip-flop: `{rails, min_nm, seeds}` (the separation rule of `docs/slice.md` and a point on each rail's metal) |
| `sizes` | the sizing-table entry (`"2"`, `"latch"`, ...); `null` for fill and tap |
| `itail_ua` | tail current of one stage, from the sizing table; `null` where the entry has none |
| `width_nm`, `height_nm`, `area_um2` | the cell outline |
| `gds_bbox_nm`, `layers` | bounding box of the drawn shapes, GDS (layer, datatype) pairs drawn |
| `pins` | every LEF pin shape: `{name, lef_layer, pin_layer, text_layer, rect_nm}` |
| `devices` | device count of the circuit |
| `coupling_separation` | which separations between inputs the router kept: `inputs and outputs`, `input pairs` or `none` (`docs/slice.md`, Storage-node separation) |

## The process view: `pemsyn tech`

Prints one JSON document on stdout: the facts that are not the cell's, each
defined once (corners in `src/process.rs`, rule-derived numbers from the
kit's rule table, electrical targets from the sizing table named by
`--sizes`).

| key | what |
|---|---|
| `corners` | `{name: {models, temp_c, vdd, liberty}}` for `tt ss ff sf fs`: the section of `cornerMOSlv.lib`, temperature, supply; `liberty` is the kit's corner name (`typ_1p20V_25C`), `null` for sf and fs, which the kit does not publish |
| `check_corners` | the corners at which CI verifies the sizing table with the electrical benches and the upset bench runs (`["tt", "ss"]`) |
| `liberty_corners` | the corners with a kit `liberty` name, in the order of `src/process.rs` (`["tt", "ss", "ff"]`): the extracted cells are model-checked there and the library publishes Liberty (`lib/pemsyn_<liberty>.lib`, library `pemsyn_<liberty>`; the one-row cells `lib/pemsyn_r1_<liberty>.lib`) and full datasheet tables |
| `summary_corners` | the other corners (`["sf", "fs"]`): the extracted cells are model-checked there and each datasheet summarizes them |
| `rules` | the kit's DRC rule table as pemsyn reads it (default JSON with the pycell JSON merged over it), `{key: value}` in um as in the kit's file (`"M1_b": 0.18`) |
| `supplies`, `bias_nets` | `["VDD", "VSS"]`, `["VN", "VP"]` |
| `grid_nm` | manufacturing grid |
| `finger_min_nm`, `finger_max_nm` | narrowest finger pemsyn draws (a contacted Activ, Cnt.a + 2 Cnt.c) and the widest it draws in any band (an NMOS with its source on VSS) |
| `finger_max_by_class_nm` | widest finger of each device class: `nmos_source_vss`, `nmos_source_bus`, `pmos_source_vdd`, `pmos_source_bus` (`docs/slice.md`, Devices) |
| `layers` | `{name: [layer, datatype]}` for every drawing, pin and text layer pemsyn uses, with the kit's names (`Metal1`, `Metal1.pin`, `Metal1.text`, `Activ`, `GatPoly`, `NWell`...) |
| `deck_layers` | every `[layer, datatype]` the kit's DRC deck reads (`layers_def.drc`): a layer not among them (a kit cell's outline) no kit rule checks |
| `slice` | `{col_pitch_nm, row_pitch_nm, site_columns, half_height_nm, rail_width_nm}`: what every height shares |
| `heights` | one entry per slice height, `{half_rows, suffix, site, height_nm, nwells_nm}`: `suffix` what the cell names carry (`""`, `"_r1"`), `nwells_nm` a `[bottom, top]` per NWell |
| `vdd`, `swing_v`, `itail_x1_ua` | nominal supply, stated single-ended swing and X1 tail current, from the sizing table |
| `drives` | the drive rows of the sizing table, `{name: factor}` |
