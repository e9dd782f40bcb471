# Unmet figures

The one list of targets (of an issue or a doc) that the library does not
meet yet, each with the value last measured and where it was measured. CI
prints this file at its end; `make release-check` fails while the table
holds a row, so no release is cut until it is empty. A row leaves only when
a measurement in the repository (a report named in the row) shows the
target met.

| figure | target | measured | measured by | what limits it |
|---|---|---|---|---|
| MUX2 X1 A→Z delay, chain at fanout 4, tt, extracted | ≤ 200 ps | 402 ps (X8 300 ps; sg13g2_mux2_1 162 ps); **pre-layout estimate of the VDD/4 sizing, not a measurement**: 243 / 228 ps (rise / fall) with 4 fF wiring per rail, 286 / 265 ps with 8 fF (`reports/sizing.md`, last section) | `make compare` (`reports/compare.md`) | output C per tail current: about 14 fF own (the intercept of delay against load) + 4 × 6.7 fF inputs (the 2 × 1.15 µm data pair, Miller included) charged by 20 µA over 0.3 V (15 kΩ; 9.8 ps/fF between 10 fF and fanout 4); both scale with the drive, so X2-X8 stay at 300-330 ps |
| MUX2 X1 maximum toggle rate, fanout 1, 90 % of swing every period | ≥ 1.5 GHz | 0.324 GHz (sg13g2_mux2_1 2.59 GHz); **pre-layout estimate of the VDD/4 sizing, not a measurement**: 0.71 GHz (4 fF wiring), 0.55 GHz (8 fF) | `make compare` (`reports/compare.md`) | the last 10 % of the swing: 194 ps to the 50 % point but 1.5 ns to 90 %; the PMOS load near VOL (50 kΩ small-signal against 15 kΩ large-signal, `docs/characterization.md`) slows the falling rail's tail; at 1 GHz the output reaches 55 % of its swing |
| DFF X4 divide-by-two clock rate, fanout 1, Q at 90 % of swing every period | ≥ 3 GHz | 0.324 GHz (0.386 GHz at 10 fF); **pre-layout estimate of the VDD/4 sizing, not a measurement**: 0.71 GHz (4 fF wiring), 0.65 GHz (8 fF); 1.19 GHz at VDD/6 before the latch data pair doubled | `make compare` (`reports/compare.md`) | the same tail on Q: CK→Q is 339/349 ps, but Q needs about 3 ns to come within 10 % of its swing; at 1 GHz it reaches 40 % |
| MUX2 X1 supply-current ripple at 1 GHz, output at full swing, fanout 1 | ≤ 2.0 µA | not at full swing at 1 GHz (55 % of the swing; 6.37 µA there); 8.21 µA at 0.324 GHz, its maximum rate (−25.5 dB against sg13g2_mux2_1's 154 µA at its own; the kit 168 µA at 1 GHz); **pre-layout estimate of the VDD/4 sizing, not a measurement**: 2.95 µA (4 fF wiring) / 2.34 µA (8 fF) at 1 GHz, output at 70 % / 50 % of its swing, mean 23.3 µA | `make compare` (`reports/compare.md`) | the output does not reach full swing at 1 GHz; where it does, the rails' capacitance charges through the loads out of step with the tail (the rising rail fast, the falling one slow) and each 50 ps input edge kicks the current (plot in `build/compare/`): 41 % of the 19.9 µA mean |
| MUX2 X1 area | ≤ 4 × sg13g2_mux2_1 = 72.6 µm² | 159.7 µm² (21.12 × 7.56 µm, 8.8 × the kit cell) | `make compare` (`reports/compare.md`) (area of the cell view) | one device row in a 7.56 µm slice (twice the kit's 3.78 µm row), no shared diffusion between devices |
| MCML row abutting kit rows (shared VDD and VSS edges), kit DRC | 0 errors | 1109 (M1.b 974, M1.e 135) | issue "Cells a router and a kit row can live with" | our Metal1 rails are 0.21 µm wide, the kit's 0.44 µm; NMOS/PMOS source buses 0.315 µm from the edge |
| Generation of the whole library, one core | < 2 s | 3.01 s | `reports/bench.md` | placement slides and routing of the level-3 X8 cells |
| CI (`make -j2 test`) on 2 cores | ≤ 60 min | 164 min | issue "CI that proves everything" (before the batched checks) | 51 separate kit DRC and LVS runs, abutment-array DRC |
| Output transition of every cell at its smallest load, nominal 150 ps input, tt | ≤ 0.8 ns (the Liberty's maximum transition) | MUX4 X1 1.43 ns, X2 1.09, X4 1.04, X8 1.10; AND3 X1 0.87; OR3 X1 0.81 (ss: MUX4 X1 1.44, AND3 X1 0.91, OR3 X1 0.83; ff, on the drive-scaled load axes, smallest load n fF for Xn: MUX4 X1 1.46, X2 1.15, X4 1.11, X8 1.19, AND3 X1 0.90, OR3 X1 0.85) | `char/data` (`make char-all`); these pins get the smallest table load as `max_capacitance` | level-3 stacks: the output's own capacitance (dummies, wide pairs) on a 15 kΩ load; MUX4's select pairs at level 1 |
| Load linearity: the PMOS load's resistance at VOL within 1.5× of that at VOH, at every corner (issue 10, must-have 2) | ≤ 1.5 | worst over all levels and drives (schematic, `make -C spice blocks`): tt 1.74, ss 1.87, ff 1.57, sf 1.68, fs 1.81 (level-1 X1: 1.67, 1.80, 1.53, 1.62, 1.73); the design states ≤ 2.0 for itself (docs/electrical.md §1) and size.py checks that | `reports/sizing.md` ("Load linearity") | one PMOS load at 1.2 V, gate at VSS (the most linear bias): ≤ 1.5 at ss only for a swing ≤ VDD/6 (bare device, L 0.5 µm, ss: 1.42 at VDD/6, 1.56 at VDD/5, 1.85 at VDD/4). At VDD/6 the stacks of three do not switch completely (schematic, ss: MUX4/AND3/OR3 79–80 %, AO21 78 %, tt 86–90 %; NM of levels 2 and 3 0.24–0.30 of the swing; latch in hold 90 % at ss; extracted model check at VDD/6: mcml_mux4_x1 90.4 % and mcml_ao21_x1 85.5 % at tt, mcml_dff_x4 89.3 % at ss). Complete switching of every cell comes first, so the swing is VDD/4, the smallest ratio at which every family switches completely (docs/electrical.md §2) |
| Storage pairs of the demonstrator block (flip-flop Q rails), least spacing between the two rails' routed shapes in the plane of all metals | every pair ≥ 0.42 µm (the storage separation, `docs/slice.md`) | 2 of 24 pairs (1 of 24 before the storage rails' spacing rule on Metal3-Metal5); 17 cross on two metals (0 µm), 5 at 0.11-0.39 µm; on one metal as close as 0.275 µm (Metal2 via landings on neighbouring pin columns), Metal3-Metal5 now ≥ 0.49 µm | `make block-pnr` (`build/block/report.md`, copy in `reports/block.md`) | OpenROAD routes nets, not pairs: a spacing rule holds on one layer, so it keeps parallel runs apart on Metal3-Metal5 but not one rail's Metal3 crossing the other's Metal2; on Metal2 too it did not converge (the readers' own input stubs are 0.28 µm apart) (`docs/block.md`, Pairs) |
