# Unmet figures

The one list of targets (of an issue or a doc) that the library does not
meet yet, each with the value last measured and where it was measured. CI
prints this file at its end; `make release-check` fails while the table
holds a row, so no release is cut until it is empty. A row leaves only when
a measurement in the repository (a report named in the row) shows the
target met.

| figure | target | measured | measured by | what limits it |
|---|---|---|---|---|
| MUX2 X1 A→Z delay, chain at fanout 4, tt, extracted | ≤ 200 ps | 374 ps (X8 272 ps; sg13g2_mux2_1 162 ps) | `make compare` (`reports/compare.md`) | output C per tail current at a 300 mV swing (VDD/4, which complete switching of the stacks of three needs, `docs/electrical.md`): 24 µA into the cell's own rail capacitance plus four data-pair inputs (4 × 0.5 µm at X1); X2-X8 scale both, so they stay at 270-310 ps |
| MUX2 X1 maximum toggle rate, fanout 1, 90 % of swing every period | ≥ 1.5 GHz | 0.545 GHz (was 0.324 with the old loads; sg13g2_mux2_1 2.59 GHz) | `make compare` (`reports/compare.md`) | the same R·C: about 185 ps to the 50 % point, and the last 10 % of the swing on the deep-triode load (its resistance 1.7× higher at VOL than at VOH at tt) |
| DFF X4 divide-by-two clock rate, fanout 1, Q at 90 % of swing every period | ≥ 3 GHz | 0.386 GHz (0.5 GHz at 10 fF) | `make compare` (`reports/compare.md`) | the latch's data pair doubled for clock steer at ss (`docs/electrical.md`) adds input capacitance on the feedback path (Q_N drives D); at the limit Q has one clock period, 2.6 ns, to reach 90 % of its swing |
| MUX2 X1 supply-current ripple at 1 GHz, output at full swing, fanout 1 | ≤ 2.0 µA | not at full swing at 1 GHz (62 % of the swing; 4.21 µA there); 4.65 µA at 0.545 GHz, its maximum rate (−30.4 dB against sg13g2_mux2_1's 154 µA at its own; −32.0 dB against the kit's 168 µA at 1 GHz) | `make compare` (`reports/compare.md`) | the output does not reach full swing at 1 GHz; where it does, the rails' capacitance charges through loads of unequal resistance at the two levels, and each 50 ps input edge kicks the current |
| MUX2 X1 area | ≤ 4 × sg13g2_mux2_1 = 72.6 µm² | 87.1 µm² (11.52 × 7.56 µm, 4.8 × the kit cell; was 159.7) | `make compare` (`reports/compare.md`) (area of the cell view) | fingers of 0.5 µm (pairs) and 0.8 µm (tails) in bands of one kit row each: the guard strips, NWell spacing and rails of two half-rows take most of the 7.56 µm |
| Generation of the whole library, one core | < 2 s | 13.7 s best of 5 for the 93 cells of both heights (`make bench`, pinned to one core; 12.4 s in a run just before; 3.01 s for the 51 cells of the earlier slice) | `reports/bench.md` | the one-row cells: a third routing layer (Metal4) and the retries of cells that place and route at several pin shifts and widths; the level-3 X8 cells |
| Output transition of every cell at its smallest load, nominal 150 ps input, every Liberty corner | ≤ 0.8 ns (the Liberty's maximum transition) | tt: MUX4 X1 0.89 ns; ss: MUX4 X1-X8 1.19-1.38, DFF X1-X8 1.09-1.17 (CK→Q), DLAT X1-X8 1.03-1.13, OR3 X2 one-row 0.80; ff: none. The demonstrator's RTL path therefore sizes its nets for tt and ff where a flip-flop has no load limit at ss, and names the cells in its netlist's header | `char/data` (`make char-all`); these pins get the smallest table load as `max_capacitance`; `block/netlist/pemsyn_demo.v` | at ss the X1 tail is 14 µA (the VN loop follows the PMOS corner, `docs/electrical.md`) into the storage rails' capacitance (hold pair 12 × 0.5 µm, data pair 8 × 0.5 µm at X1) and the level-3 stacks' output capacitance |
| Load linearity: the PMOS load's resistance at VOL within 1.5× of that at VOH, at every corner (issue 10, must-have 2) | ≤ 1.5 | worst over all levels and drives (schematic, `make -C spice blocks`): tt 1.74, ss 1.87, ff 1.57, sf 1.68, fs 1.81 (level-1 X1: 1.67, 1.80, 1.53, 1.62, 1.73); the design states ≤ 2.0 for itself (docs/electrical.md §1) and size.py checks that | `reports/sizing.md` ("Load linearity") | one PMOS load at 1.2 V, gate at VSS (the most linear bias): ≤ 1.5 at ss only for a swing ≤ VDD/6 (bare device, L 0.5 µm, ss: 1.42 at VDD/6, 1.56 at VDD/5, 1.85 at VDD/4). At VDD/6 the stacks of three do not switch completely (schematic, ss: MUX4/AND3/OR3 79–80 %, AO21 78 %, tt 86–90 %; NM of levels 2 and 3 0.24–0.30 of the swing; latch in hold 90 % at ss; extracted model check at VDD/6: mcml_mux4_x1 90.4 % and mcml_ao21_x1 85.5 % at tt, mcml_dff_x4 89.3 % at ss). Complete switching of every cell comes first, so the swing is VDD/4, the smallest ratio at which every family switches completely (docs/electrical.md §2) |
| Storage pairs of the demonstrator block (flip-flop Q rails), least spacing between the two rails' routed shapes in the plane of all metals | every pair ≥ 0.42 µm (the storage separation, `docs/slice.md`) | 4 of 24 pairs on the demonstrator as the RTL path now sizes it (X4/X8 flip-flops, 149 cells; 2 of 24 on the earlier X1/X2 netlist with the storage rails' spacing rule on Metal3-Metal5, 1 of 24 without it); most of the others cross on two metals (0 µm in the plane) | `make block-pnr` (`build/block/report.md`, copy in `reports/block.md`) | OpenROAD routes nets, not pairs: a spacing rule holds on one layer, so it keeps parallel runs apart on Metal3-Metal5 but not one rail's Metal3 crossing the other's Metal2; on Metal2 too it did not converge (the readers' own input stubs are 0.28 µm apart) (`docs/block.md`, Pairs) |
| Every cell generated at the second slice height (one kit row, `_r1`), issue 16 must-have 1 | 59 of 59 cells | second slice height: 34 of 59 cells generated (BUF X1-X8, C2M X1-X4, INV X2-X8, M2C X2 X4, AND2, NAND2, OR3, MUX2, XOR2 X2-X8, AND3 X4 X8, AO21 X8, fills, tap; the `heights` lines of `cells/*/*.cell`), every cell is the target | `make lib` (pemsyn build; `heights` in each description) | one kit row leaves the router tracks 1-8, Vn and Vp on two of them, the Metal3 over track 8 kept for pin access and track 7 Vp, so every rail leaves its pin downwards on Metal2 (Metal4 inside the cell and a VDD strap from the top rail added): the X1 of every logic function but BUF, M2C X1, AND3 X2, AO21 X2 and X4 find no way for an input or output rail past the neighbouring stubs and load landings (neither with the pins shifted up to 4 columns either way, tried on all twelve, nor with 10 more sites instead of 4, tried on the X1 of AND2, INV, MUX2, NAND2, XOR2); MUX4 (12 input rails) does not route; DLAT and DFF miss the storage rule (a landing's Metal2 within 0.42 um of the other rail); the bias cell's net nb does not route |
| Upset bench: every strike resolves to a stored state within its read window | every strike of `make upset` | 347 of 348 critical charges found and checked (twice flips, half holds); `mcml_dff_x2` at ss, node HA (hold-pair source of the master), n+, Q=1: the state is unresolved after 75.1 fC | `make upset` (`docs/upset.md`, Failures) | a strike of that size on the hold-pair source at ss (14 µA tail at X1 scale) leaves the master between its states longer than the read window (up to 8 phases) |
