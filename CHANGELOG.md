# Changelog

A release is a version in `Cargo.toml` with its entry here (`## <version>`),
cut only while `reports/unmet.md` lists no figure (`make release-check`).

## Unreleased

- The half-row slice (issue 11, `docs/slice.md`): 7.56 um is two kit rows,
  VSS rails of the kit's width (0.44 um, read from the kit LEF) on both
  edges and VDD through the middle, NMOS bands at the edges and the PMOS
  loads in one NWell around the VDD rail; site `pemsyn_mcml` 1.44 x 7.56
  um. Our rows abut kit rows above and below in R0 and MX, kit row stacks
  beside our cells and the platform's followpins with 0 kit DRC errors
  (the abutment array of `make drc`; 1109 and 1233 before). Finger limits
  per device class in the process view; shared source diffusion between
  the two sides of a pair; the router keeps input rails apart (the level
  it held is in the cell view). Guard strips under the rails and above
  each NMOS band, tied at both sides, instead of closed rings (a closed
  side strip meets a kit cell's NWell).
- Pin access from above: the cell router leaves the Metal3 over the middle
  of every signal stub and beside it to no net, so a Via2 landing fits on
  every pin; `scripts/lef_gds.py` checks it from the GDS.
- The demonstrator placed and routed by OpenROAD (issue 12, `make block`,
  in CI): kit row pairs beside the MCML rows in one floorplan, tap
  columns (`block/taps.tcl`; the pitch measured, `make block-tap-pitch`),
  bias cell, ring and followpins, fill, routing with VN and VP left to
  abutment; the merged GDS clean in the kit DRC and matching in the kit
  LVS; extracted by Magic and run in ngspice against Icarus. The RTL path
  sizes nets for the corners at which a driver meets the maximum
  transition at some load and names the others in the netlist header.
- Characterization redone on the new cells (tt, ss, ff tables; sf, fs
  summaries; both heights): arcs may settle up to 32 ns, setup and hold
  are looked for up to 1 ns; OpenSTA checks each Liberty file for the cells
  of its own height. `make compare` and `make upset` re-run
  (`reports/compare.md`, `docs/upset.md`).
- A second slice height from the same descriptions (issue 16): one kit
  row, 3.78 um (VSS bottom, VDD top), beside the two-row 7.56 um slice.
  `HEIGHTS` in `src/slice.rs` is the one place for the heights; a
  description's `heights` line (`heights 2 1`, `heights 2 1:X2,X4,X8`)
  is the one place for which of its cells are built at each (two rows
  alone without it; `pemsyn build --height N` refuses a description that
  does not list `N`). The one-row names carry `_r1` (`mcml_buf_x1_r1`),
  its site is `pemsyn_mcml_r1` (1.44 x 3.78 um, in `tech/pemsyn_site.lef`
  beside `pemsyn_mcml`), its Liberty files `lib/pemsyn_r1_<kit
  corner>.lib`. The cell view states `half_rows`, `site` and `schematic`;
  the LVS sheet checks a one-row cell against the same hand-written CDL,
  its `.SUBCKT` line renamed. The DRC sheet holds an abutment array per
  height (`pemsyn_array_r1`: one-row cells between kit rows in R0 and MX,
  kit cells beside, followpins). At one row only (two-row cells
  byte-identical): the router also uses Metal4, horizontal on the Metal3
  tracks (`OBS` in the LEF); VDD lands on a Metal1 strap down from the top
  rail (the dummies' gates); the two pins of every differential output sit
  a column apart, so the output rails keep the same separation as in the
  two-row cells; the P+ guard strip's Metal1 is the Metal1 width, so the
  strip and the NWell stand 20 nm lower and the NWell of a one-row cell
  and of any kit row above it reach the width at which the kit DRC
  derives nBuLay (NBL.b in the one-row abutment array). 34 of the 59 cells
  are built at one row (docs/slice.md, Two heights); `reports/unmet.md`
  lists the rest.

- Liberty and datasheets at the kit's three corners, named as the kit
  names them: `lib/pemsyn_typ_1p20V_25C.lib`, `pemsyn_slow_1p08V_125C.lib`
  and the new `pemsyn_fast_1p32V_m40C.lib` (ff, 1.32 V, -40 C; library and
  operating conditions of the same name), where there were
  `pemsyn_tt.lib` and `pemsyn_ss.lib`. The model check after extraction
  runs at all five corners; at sf and fs each datasheet gives a summary
  (first arc at the nominal point, swing, current), which CI re-simulates
  like the sampled table points. The process view states
  `liberty_corners` and `summary_corners`, derived in `src/process.rs` from
  the corners' kit Liberty names; `check_corners` (tt, ss) is what the
  sizing benches and the upset bench use. OpenSTA checks that each file
  holds the library named as the file. The toggle-rate search goes down to
  31.25 MHz when 0.125 GHz fails (the MUX4 X1 at ff), and the swing is
  always the one at 0.125 GHz.
- Electrical redesign (issue 10, `docs/electrical.md`): deep-triode PMOS
  loads (2 fingers, L 0.75 µm) whose gates the bias cell holds at VSS, the
  most linear single PMOS load; swing VDD/4 (300 mV), the smallest ratio at
  which every family (stacks of three, AO21, latch steer and hold, c2m)
  switches completely (>= 95 % at every corner and drive) with NM >= 0.4
  swing: the first design's checks, all kept. The load ratio r(VOL)/r(VOH)
  is 1.5-1.9 (was 4.8x): the 1.5x target of issue 10 would need VDD/6,
  where stacks of three swing only 78-80 % at ss, so it stands in
  `reports/unmet.md`; size.py asserts the design's own bound, 2.0. X1 tail
  24 µA at tt, set by the bias cell's replica (one loop on VN; eight-segment
  divider), following the PMOS corner. Every finger within the slice's
  class limits (pairs 0.50 µm, tails 0.80 µm, loads <= 0.44 µm); each
  level's load centres its swing; latch data pair 8 fingers (clock steer
  at ss). `size.py estimate`: a pre-layout estimate of the chain targets in
  `reports/sizing.md`. All CDL edited by hand.

- Maximum toggle rate (datasheets, Liberty data): 90 % of the swing in
  every period of the run (every edge but the first), where only the last
  four edges counted (the DFF X4 at tt reaches 0.899 of the swing in its
  first period at 0.420 GHz, 0.901-0.907 after it: 0.386 GHz now); the
  fine steps are f·2^(k/8) from the last pass f, where they grew from each
  pass and skipped rates that pass (MUX2 X1 at tt: 0.324 GHz reported,
  0.354 GHz passes); a CMOS output (the MCML-to-CMOS converter's) must
  reach 90 % of VDD, where it was held to 90 % of the MCML swing (0.27 V
  about VDD/2). `char/data`, `lib/` and the datasheets re-run.
- `make compare`: every drive of MUX2, XOR2 and DLAT beside the kit's
  sg13g2_mux2_1, xor2_1 and dlhq_1 (extracted by the same flow), the DFF's
  divide-by-two, in `reports/compare.md`.
- Upset bench (`make upset`, `docs/upset.md`): the critical charge of every
  latch and flip-flop node after extraction at tt and ss, beside the kit
  latch sg13g2_dlhq_1; CI re-runs the weakest strike of four cells.
- The pins of a storage node sit two columns apart and the router keeps the
  other rail's wires off them; `make storage` measures every shape of both
  rails (pin stubs and Via1 landings included). The cell view's `storage`
  lists storage nodes only; `landing_reach_nm` is gone.
- Cells grouped by function (`cells/<function>/`), one description listing
  its drives, one behavioural model, generated per-drive wrappers; the cell
  view and process view (`docs/views.md`).
- The demonstrator block (`block/`, `docs/block.md`): an 8-bit
  register-and-mux datapath in MCML between kit CMOS registers; the path
  from single-rail RTL to MCML cells (single-rail Liberty generated from the
  views with free inversion, Yosys mapping, expansion to rail pairs with
  converters, buffer trees sized from the Liberty, the bias cell); its
  netlist committed and regenerated in CI, simulated against a reference
  and proved equivalent to the RTL (`make block`).
