# Unmet figures

The one list of targets (of an issue or a doc) that the library does not
meet yet, each with the value last measured and where it was measured. CI
prints this file at its end; `make release-check` fails while the table
holds a row, so no release is cut until it is empty. A row leaves only when
a measurement in the repository (a report named in the row) shows the
target met.

| figure | target | measured | measured by | what limits it |
|---|---|---|---|---|
| MUX2 X1 A→Z delay, chain at fanout 4, tt, extracted | ≤ 200 ps | 402 ps (X8 300 ps; sg13g2_mux2_1 162 ps); **pre-layout estimate of the VDD/6 sizing, not a measurement**: 254 / 159 ps (rise / fall) with 4 fF wiring per rail, 300 / 185 ps with 8 fF (`reports/sizing.md`, last section) | `make compare` (`reports/compare.md`) | output C per tail current: about 14 fF own (the intercept of delay against load) + 4 × 6.7 fF inputs (the 2 × 1.15 µm data pair, Miller included) charged by 20 µA over 0.3 V (15 kΩ; 9.8 ps/fF between 10 fF and fanout 4); both scale with the drive, so X2-X8 stay at 300-330 ps |
| MUX2 X1 maximum toggle rate, fanout 1, 90 % of swing every period | ≥ 1.5 GHz | 0.324 GHz (sg13g2_mux2_1 2.59 GHz); **pre-layout estimate, not a measurement**: 0.71 GHz (4 fF wiring), 0.55 GHz (8 fF) | `make compare` (`reports/compare.md`) | the last 10 % of the swing: 194 ps to the 50 % point but 1.5 ns to 90 %; the PMOS load near VOL (50 kΩ small-signal against 15 kΩ large-signal, `docs/characterization.md`) slows the falling rail's tail; at 1 GHz the output reaches 55 % of its swing |
| DFF X4 divide-by-two clock rate, fanout 1, Q at 90 % of swing every period | ≥ 3 GHz | 0.324 GHz (0.386 GHz at 10 fF); **pre-layout estimate, not a measurement**: 1.19 GHz (4 and 8 fF wiring) | `make compare` (`reports/compare.md`) | the same tail on Q: CK→Q is 339/349 ps, but Q needs about 3 ns to come within 10 % of its swing; at 1 GHz it reaches 40 % |
| MUX2 X1 supply-current ripple at 1 GHz, output at full swing, fanout 1 | ≤ 2.0 µA | not at full swing at 1 GHz (55 % of the swing; 6.37 µA there); 8.21 µA at 0.324 GHz, its maximum rate (−25.5 dB against sg13g2_mux2_1's 154 µA at its own; the kit 168 µA at 1 GHz); **pre-layout estimate, not a measurement**: 2.73 µA (4 fF wiring) / 2.20 µA (8 fF) at 1 GHz, output at 75 % / 52 % of its swing, mean 24.1 µA | `make compare` (`reports/compare.md`) | the output does not reach full swing at 1 GHz; where it does, the rails' capacitance charges through the loads out of step with the tail (the rising rail fast, the falling one slow) and each 50 ps input edge kicks the current (plot in `build/compare/`): 41 % of the 19.9 µA mean |
| MUX2 X1 area | ≤ 4 × sg13g2_mux2_1 = 72.6 µm² | 159.7 µm² (21.12 × 7.56 µm, 8.8 × the kit cell) | `make compare` (`reports/compare.md`) (area of the cell view) | one device row in a 7.56 µm slice (twice the kit's 3.78 µm row), no shared diffusion between devices |
| MCML row abutting kit rows (shared VDD and VSS edges), kit DRC | 0 errors | 1109 (M1.b 974, M1.e 135) | issue "Cells a router and a kit row can live with" | our Metal1 rails are 0.21 µm wide, the kit's 0.44 µm; NMOS/PMOS source buses 0.315 µm from the edge |
| Generation of the whole library, one core | < 2 s | 3.01 s | `reports/bench.md` | placement slides and routing of the level-3 X8 cells |
| CI (`make -j2 test`) on 2 cores | ≤ 60 min | 164 min | issue "CI that proves everything" (before the batched checks) | 51 separate kit DRC and LVS runs, abutment-array DRC |
| Output transition of every cell at its smallest load, nominal 150 ps input, tt | ≤ 0.8 ns (the Liberty's maximum transition) | MUX4 X1 1.43 ns, X2 1.09, X4 1.04, X8 1.10; AND3 X1 0.87; OR3 X1 0.81 (ss: MUX4 X1 1.44, AND3 X1 0.91, OR3 X1 0.83; ff, on the drive-scaled load axes, smallest load n fF for Xn: MUX4 X1 1.46, X2 1.15, X4 1.11, X8 1.19, AND3 X1 0.90, OR3 X1 0.85) | `char/data` (`make char-all`); these pins get the smallest table load as `max_capacitance` | level-3 stacks: the output's own capacitance (dummies, wide pairs) on a 15 kΩ load; MUX4's select pairs at level 1 |
| MCML outputs switch completely: every gate output ≥ 95 % of VDD/6 at every corner (docs/electrical.md §1) | ≥ 95 % | stacks of three (schematic, `make -C spice blocks`): MUX4, AND3, OR3 79–80 % at ss, 90 % at tt; AO21 78 % at ss, 86 % at tt; the latch in hold (D opposing Q) 90 % at ss (levels 1 and 2, the latch while transparent and the c2m meet it: 97–105 %). Model check on main's layout with these sizes (extracted, `char/checks.py`): mcml_mux4_x1 tt 90.4 %, mcml_ao21_x1 tt 85.5 %, mcml_dff_x4 ss 89.3 % fail; mcml_mux2_x1 tt 103 % and ss 97.6 %, mcml_buf_x1 ss 98 % pass | `reports/sizing.md` (size.py holds the stacks of three to a 75 % floor) | the load-linearity target (issue 10) allows at most VDD/6 with one PMOS load at 1.2 V; at VDD/6 the off devices of a stack sit ~30 mV under threshold and leak 10–20 % of the tail at 125 °C (docs/electrical.md §2, §7) |
| Noise margin ≥ 0.4 · VDD/6 at every input, level and corner (docs/electrical.md §1) | ≥ 80 mV tt, 72 mV ss | ss: level 2 A 52 mV (0.29), AND2 52 mV, level 3 D3 44 mV (0.24), AND3 43 mV, AO21 54 mV; level 1 and the latch meet it | `reports/sizing.md` (size.py checks a 0.2 · VDD/6 floor) | the same leakage: the low side of a stack loses swing, and the gain of a 200 mV pair in moderate inversion is 1.1–1.7 |
| Every cell generated at the second slice height (one kit row, `_r1`), issue 16 must-have 1 | 59 of 59 cells | 17 of 59 route (BUF, INV X1-X8, C2M X1-X4 with the two rails of their output beside each other; M2C X2, X4; fills, tap); 42 fail: every cell with a stack of two or more levels, M2C X1, the bias cell; branch `height` with tech/sizes.json | `make lib` (pemsyn build) | the one-row grid has tracks 1-8, two of them Vn and Vp on Metal3: six free Metal3 tracks for every horizontal run, against the two half-rows' fourteen; gates tied to VDD (dummies) have no VDD landing (the VDD rail is the top edge) |
