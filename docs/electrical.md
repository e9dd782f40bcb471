# PEMSYN electrical design (IHP SG13G2, 1.2 V)

This fixes the library's electrical targets and explains where every device
size comes from. The sizes are verified by simulation at five corners
(`spice/size.py`, kit models `cornerMOSlv.lib`, devices `sg13_lv_nmos` and
`sg13_lv_pmos`) and land in `tech/sizes.json`; every measured number quoted
below is from `reports/sizing.md`, which the same run writes. Run
`make -C spice all` to size everything and report (search of every gate
level, then the bias cell and the converters), `make -C spice blocks` to
keep the gate levels of the table (verified at every corner, not searched
again) and size only the bias cell and the converters (the current table
was written this way, §3), `make -C spice test` to re-verify every row of
the table, the load linearity, the bias cell and every drive of the
converters at the check corners (§8), `make -C spice check-bad` for the
bad-input tests and `make -C spice unit` for the unit tests of the
measurement arithmetic. `make -C spice estimate` runs only the
pre-layout estimate of §3.

The benches take the process facts from the process view `pemsyn tech`
writes (`build/tech.json`, docs/views.md; `TECH=` names another): the
corners (model section, temperature, supply), the check corners (tt and ss,
at which `test` runs), the drive rows of the table (X1, X2, X4, X8: a new
drive is a new row of `drives` and a sizing run), the narrowest finger and
the widest finger of each device class the slice holds
(`finger_max_by_class_nm`, docs/slice.md: NMOS with its source on VSS
0.835 µm, NMOS with its source on a bus — pairs, dummies — 0.505 µm, PMOS
with its source on VDD — loads — 0.630 µm, PMOS with its source on a bus
0.300 µm). The targets below are the sizing's own specification and live
in one place, `spice/spec.py`; `tech/sizes.json` carries the nominal supply
(that of the tt corner), the swing and the X1 tail current from there, and
`test` refuses a table that states others or whose gate rows are not its
X1 row times the drive (the rows the benches verify).

Corners: tt 25 °C, sf and fs 25 °C, all at 1.20 V; slow = `mos_ss`, 1.08 V,
125 °C; fast = `mos_ff`, 1.32 V, −40 °C. Resistors use `res_typ` at every
corner; the bias cell is also run with `res_wcs` and `res_bcs` at tt.

The code follows OpenRAM's split: `stimulus.py` writes the decks,
`ngspice.py` runs them (each in `build/spice` beside the kit's
`.spiceinit`, with `PDK=ihp-sg13g2` set for the run and one thread a deck),
`measure.py` turns their numbers into metrics and misses against
`spec.py`, `search.py` holds the searches, the verification benches and the
estimate, `netlist.py` the hand-sized subcircuits and the layout limits,
`table.py` and `report.py` the outputs, `size.py` the command line.

## 1. Targets

Re-fixed for issue 10 (the first design, VDD/4 swing, PMOS loads biased
near saturation, 20 µA, is in the history of this file). Correctness of
every cell comes first: every output of every cell switches completely at
every level, drive and corner, with the noise margin and the latch criteria
the library has always had. The load linearity of issue 10 yields where the
two conflict (§2), and stands in `reports/unmet.md`.

| quantity | target | checked by `size.py` (every level, drive, corner) |
|---|---|---|
| swing ΔV (single-ended, = VOH − VOL; differential ±ΔV) | **VDD/4**: 300 mV at 1.2 V, 270 mV slow, 330 mV fast, held by the bias cell's replica (a ratio of equal resistors) | measured swing within ±5 % of VDD/4 at every level (stacks of three included), the latch and the c2m; the −5 % bound is the complete-switching check |
| load and its bias | deep-triode PMOS, 2 fingers × L 0.75 µm, **gate at VSS** (the bias cell holds the VP track there) | the load-resistance check below |
| load linearity | issue 10 asks for r(VOL) ≤ 1.5 · r(VOH) at every corner: **not met** at VDD/4 (§2, `reports/unmet.md`). What this design states for itself, fixed from the square law before the final sizing run (the swing scans of §2 had shown 1.5–1.9): the load stays in the lower half of its triode region, Vsd ≤ Vov/2, i.e. **r(VOL)/r(VOH) ≤ 2.0** at every corner (square law: Vov/(Vov − ΔV)) | 1/gds of both loads at the operating point, ≤ 2.0 (a load biased towards saturation, as the first design's at 4.8×, or a VP lifted off VSS fails it) |
| tail current | **X1 = 24 µA at tt**, X2/X4/X8 = 48/96/192 µA; at the other corners the load sets it (it follows the PMOS corner) | at tt within ±10 % of X · 24 µA; at every corner within ±10 % of X times the bias cell's replica tail (the gates follow the bias) |
| noise margin | **NM ≥ 0.4 · VDD/4** (120 mV typ, 108 mV slow, 132 mV fast) | the target |
| gain | peak small-signal gain > 1 | the target |
| latch | clock pair carries ≥ 98 % of the tail current in both clock states; in hold, Q never drops below 0.6 · VDD/4 when D moves and is back to ≥ 0.95 · VDD/4 1.05 ns later | the target (hold bench and delay bench) |

These are the first design's swing, noise-margin and latch criteria, back
after an attempt at VDD/6 (the largest swing the 1.5× linearity allows)
left the stacks of three at 78–80 % of their swing at ss and the noise
margin of levels 2 and 3 at 0.24–0.30 · ΔV (§2).

Noise margin is measured, not modelled: the differential transfer curve
V(Y)−V(YN) against V(A)−V(AN) is swept over ±VDD/4 around the input common
mode VDD − ΔV/2 (one step beyond each end); VIH and VIL are the inputs where
|gain| = 1; NM = min(VOH − VIH, VIL − VOL) with VOH/VOL the gate's own output
levels. Being differential volts, it is also the noise one input wire alone
may carry.

The targets of issue 10 for a chain of extracted cells (MUX2 X1 A→Z at
fanout 4 ≤ 200 ps, toggle ≥ 1.5 GHz at fanout 1, DFF X4 divide-by-two
≥ 3 GHz, ripple ≤ 2 µA at 1 GHz with full swing, mean ≤ 29.5 µA, area
≤ 72.6 µm², DFF X4 critical charge ≥ the kit latch's) are measured by
`make compare` and `make upset` after layout; §3 gives a pre-layout
estimate of the speed ones.

## 2. Reasoning

**Why the first design was slow.** In the first design (VDD/4, 20 µA,
load 0.5/0.18 µm at VP ≈ 0.34 V) the load ran 76 mV from saturation at VOL
(tt): its small-signal resistance was 40 kΩ there against 8.4 kΩ at VOH, so
the falling rail's last 10 % took 1.4 ns (issue 10). A triode PMOS has
gds = β(Vov − Vsd) (square law), so r(VOL)/r(VOH) = Vov/(Vov − ΔV): a ratio
≤ 1.5 needs Vov ≥ 3 ΔV.

**Load and its bias (decision: deep triode, gate at VSS).** With its gate at
VSS the load has the largest overdrive the supply allows, VDD − |Vtp|. The
bare device (W = 0.5 µm, simulated at each corner, Vsd from 0 to ΔV) gives
r(VOL)/r(VOH) at VP = 0:

| L (µm) | ΔV = VDD/4: tt / ss / ff | VDD/5: tt / ss / ff | VDD/6: tt / ss / ff |
|---|---|---|---|
| 0.13 | 2.02 / 2.21 / 1.90 | 1.68 / 1.81 / 1.60 | 1.50 / 1.59 / 1.44 |
| 0.30 | 1.84 / 1.97 / 1.68 | 1.55 / 1.63 / 1.45 | 1.40 / 1.46 / 1.34 |
| 0.50 | 1.72 / 1.85 / 1.57 | 1.48 / 1.56 / 1.39 | 1.36 / 1.42 / 1.29 |
| 1.00 | 1.64 / 1.77 / 1.50 | 1.44 / 1.52 / 1.35 | 1.33 / 1.40 / 1.27 |

Any VP above VSS lowers the overdrive and raises the ratio (at L = 0.5 µm,
VDD/6: 1.42 at ss with VP = 0, 1.55 with VP = 0.1 V), so the gate at VSS
is the most linear single PMOS load at any swing, and **VP = VSS** is kept.
A replica loop on VP (the first design's) is worse for linearity: it keeps
the current constant (resistor reference), so the load's current at ΔV
must be the same at every corner, but at fixed VP that current spreads 2.6×
from ss to ff (8.4 to 21.6 µA for 0.5/0.5 µm); a load sized to give the
current at ss with VP = 0 would need VP ≈ 0.47 V at ff, where its ratio is
about 2.2 at VDD/6 already. The cost of VP at VSS is the other way round:
the current follows the PMOS corner (X1 about 14 µA at ss, 37 µA at ff), as
a CMOS gate's drive does; the bias regulates the current instead, so that
the replica's load drops exactly ΔV (§5). A symmetric (Maneatis) load does
not help: its diode stays below threshold for Vsd < |Vtp| ≈ 0.4 V (a
1–8 µm diode beside the load moved the ratio at VDD/4 from 1.70 to at best
1.50 at tt and 1.69 at fs).

By the table, the 1.5× target allows at most VDD/6 at ss (1.42 at
L = 0.5 µm; VDD/5 gives 1.56). That swing does not switch stacks
completely (below), so the linearity target yields: it stands in
`reports/unmet.md`.

**Swing: the smallest ratio of VDD at which every family switches
completely.** An off device sits only ΔV below its on partner, and the off
devices of the lower pairs of a stack leak more than the top pair's: their
source is the on device's source, and the on device runs in triode (its
drain is the upper pair's common source), so it needs a high Vgs, and its
off partner sits closer to threshold. At 125 °C the subthreshold slope is
about 100 mV a decade. The leakage comes off the output swing, and it grows
with the depth of the stack and the temperature, so it differs between
corners; a load narrower than the replica's (more resistance) can centre a
level's swing, but not shrink its spread over the corners. The same
effect, in the latch, is the clock pair's off current. Scan (schematic,
X1, five corners, `build/` exploration; every level's load equal to the
replica's, L scaled so that the X1 tail stays ≈ 24 µA at tt; the divider
ideal; the swing as a fraction of the stated one, lowest (ss) to highest
(ff)):

| swing | level 1 | level 2 | level 3 | AO21 | lowest NM / ΔV (level 2, ss) | latch clock steer, ss (on / hold) |
|---|---|---|---|---|---|---|
| VDD/6 (the linearity limit; per-level loads) | 0.98–1.01 | 0.97–1.04 | 0.79–0.93 | 0.78–0.92 | 0.29 (level 3: 0.24) | 0.895 |
| VDD/5 | 0.96–0.99 | 0.83–0.90 | 0.76–0.87 | 0.79–0.89 | 0.35 (level 3: 0.32) | 0.942 / 0.966 |
| VDD/4.5 | 0.97–0.99 | 0.88–0.94 | 0.83–0.92 | 0.84–0.93 | 0.38 (level 3: 0.37) | 0.963 / 0.979 |
| VDD/4 | 0.98–0.99 | 0.91–0.96 | 0.88–0.95 | 0.89–0.95 | 0.41 (level 3: 0.42) | 0.980 / 0.989 |

Complete switching within the ±5 % window needs a level's spread over the
corners (highest / lowest) below 1.05/0.95 = 1.105; centring by the load
then places it inside. Level 3 spreads 1.14 at VDD/5, 1.11 at VDD/4.5 and
1.08 at VDD/4; the noise margin of level 2 reaches 0.4 · ΔV only at VDD/4
(0.38 at VDD/4.5, and a load centred for the swing raises it by a few
hundredths at most); the latch's clock steer reaches 98 % at ss only at
VDD/4. VDD/4 is the smallest ratio the divider makes (a ratio of equal
resistors: 4, 4.5 = 9/2, 5, 6 segments) at which every family meets all
three, so **ΔV = VDD/4**: 300 mV at 1.2 V, 270 mV at ss, 330 mV at ff —
the first design's swing, now with the linear load. Longer pair channels
do not help the leakage: the kit's lv NMOS has a strong reverse
short-channel effect (Vth 0.47 V at L = 0.13 µm, 0.40 V at 0.18 µm,
0.27 V at 0.5 µm, ss), so L = 0.13 µm is the highest threshold, the least
leakage.

**Load length.** At VDD/4 with the gate at VSS the load ratio is 1.72 /
1.85 / 1.57 (tt / ss / ff) at L = 0.5 µm and 1.64 / 1.77 / 1.50 at 1.0 µm
(bare device, table above). In the gates (level 1, X1, five corners) the
worst ratio was 1.83 at L = 0.5 µm (one finger of 0.56 µm), 1.78 at 0.75 µm
(two of 0.44 µm) and 1.75 at 1.0 µm (two of 0.58 µm): **L = 0.75 µm**,
two fingers, takes most of the gain of the longer channel for two thirds
of the 1.0 µm load's gate area (and its drain capacitance on the output).

**Upper limits on ΔV**: the top pair stays saturated while ΔV < Vth
(0.49–0.54 V with body effect), and the load's linearity is checked
directly.

**Tail current and delay.** The delay is ≈ 0.69 · C · ΔV / I (000 §3.1).
X1 = 24 µA at tt (the replica's load 2 × 0.44/0.75 µm at VDD/4): below the
kit mux2_1's 29.5 µA mean at 1 GHz, the issue's current budget.
R = ΔV/I = 12.5 kΩ (the first design: 15 kΩ, at VDD/6 8.3 kΩ). Over the
corners the X1 tail follows the PMOS corner (§3, bias table): the current,
and so the power and the speed, follow it as a CMOS gate's do.

**Tail.** 2 × 0.80 / 0.50 µm (X1): 0.80 µm fits the 0.835 µm the slice
holds for an NMOS on VSS; L = 0.5 µm (was 1.0) halves the tail's area, and
the replica runs its tail at a level-1 drain voltage, so the Vds dependence
costs the gates of other levels at most a few per cent of current (the
±10 % mirror check). VN 0.47–0.54 V over the corners.

**Stack and input levels (unchanged decision).** Every input of every
level takes the level-1 output levels: high = VDD, low = VDD − ΔV. The lower
pairs are triode switches (Vds 43–59 mV at ss in the level-3 table). No input is
level-shifted.

**Dummy stack devices** of the AND-type gates are kept (a lower pair's
direct side gets a dummy for each level above it, gate at VDD), for the
reasons of the first design.

## 3. Sizes

The pair widths were chosen from a scan of the MUX2 chain's speed against
the DC targets at five corners (`build/` exploration, not kept: top-pair
widths 0.8–4 µm, lower 1.2–4 µm, in 1.0 µm fingers before the slice's
limits were known; a wider top pair raises the gain and the swing but
loads the previous stage: 4 µm gave a fanout-4 delay of 325 / 238 ps
against 246 / 146 ps for 2 µm at 4 fF wiring), then verified
at every drive and corner with `make -C spice blocks` (`size.py all
--keep-levels`), which also sized the bias cell and the converters.
X2/X4/X8 multiply every finger count of X1 by 2/4/8 at the same finger
width, so VN is the same at every drive. `make -C spice all` (a fresh search
of the smallest pair widths, from the slice's widest pair finger, 0.50 µm on
the search's 50 nm steps, at 4 and 8 fingers) has not been run on this
design.

| level | tail | pairs, bottom (next to tail) → top | load |
|---|---|---|---|
| 1 (buffer) | 2 × 0.80 / 0.50 | 4 × 0.50 / 0.13 | 2 × 0.435 / 0.75 |
| 2 (mux2, and2) | 2 × 0.80 / 0.50 | 4 × 0.50 / 0.13; 4 × 0.50 / 0.13 | 2 × 0.41 / 0.75 |
| 3 (mux4, and3, or3) | 2 × 0.80 / 0.50 | 4 × 0.50; 6 × 0.50; 8 × 0.50 (L 0.13) | 2 × 0.405 / 0.75 |
| ao21 | 2 × 0.80 / 0.50 | as level 3 | 2 × 0.405 / 0.75 |
| latch | 2 × 0.80 / 0.50 | clock 4 × 0.50; data 8 × 0.50; hold 12 × 0.50 (L 0.13) | 2 × 0.42 / 0.75 |

(nf × wf / L in µm, X1.) Every pair finger is 0.50 µm, the widest on the
search step within the 0.505 µm the slice holds for an NMOS whose source is
not on VSS; the tail's 0.80 µm within 0.835 µm; the loads within 0.630 µm.
`size.py` checks every finger against its class. The pairs and tails are
those of the VDD/6 sizing (below); at VDD/4 only the loads and the latch's
data pair changed.

* **Loads per level.** The replica's load (2 × 0.44 / 0.75 µm,
  `netlist.REPLICA_LOAD`) sets the current: the current at which it drops
  VDD/4, 24.0 µA at tt. Each level's load is then sized to centre that
  level's swing over the five corners in the ±5 % window at this current,
  since the off devices' leakage comes off the current that reaches the
  output, and more at ss (125 °C) than at ff (−40 °C). With the replica's
  load every level swung (ss–ff) 0.981–0.993 (level 1), 0.911–0.958
  (level 2), 0.879–0.948 (level 3), 0.888–0.950 (AO21), 0.951–0.969
  (latch); the loads 0.435, 0.41, 0.405, 0.405 and 0.43 µm put them at the
  ranges measured below. The c2m's MCML stage takes the level-1 load.
* **Latch data pair 8 × 0.50** (was 4): the clock pair's on device has its
  drain at the data pair's common source, so it runs in triode and needs a
  high Vgs, which leaves its off partner above threshold at ss (Vgs 0.38 V
  against Vth 0.33 V): the steer was 0.978 at ss with 4 fingers, 0.979 with
  a 6- or 8-finger clock pair, worse with longer clock channels (0.951 at
  L = 0.18 µm). A wider data pair needs less Vgs, lifts the common source
  and gives the clock device room: 0.986 (on) / 0.988 (hold) at ss.
* **Top pairs wide in the stacks.** The level-3 top pair (8 × 0.50) runs
  at a lower Vgs, which leaves the lower off devices further off; the
  middle pair (6 × 0.50) lifts the AND3's B-input NM at ss from 34.5 to
  47 mV.
* **Hold pair 12 × 0.50**: with 8 × 0.50 the X8 latch held 138 mV at ss in
  the delay bench (target 153 mV).

Measured ranges over all drives and five corners (`reports/sizing.md`;
swing as a fraction of VDD/4, lowest at ss, highest at ff or fs): level 1
0.995–1.005, level 2 (and AND2) 0.992–1.031, level 3 (and AND3)
0.971–1.033, AO21 0.982–1.037, latch 1.026–1.031, c2m 1.006–1.012 (its
heavy X4 level-3 load 0.974 at ss); NM ≥ 121.8 mV (0.45 · VDD/4, level 2
X1 at ss), level 3 ≥ 0.47, AO21 ≥ 0.48, latch ≥ 0.54; gain 1.64–2.39; load
ratio ≤ 1.87 (AO21 at ss). Model check after extraction (main's generator,
these sizes, `char/checks.py`, 95 % of the stated swing), the families
that failed at VDD/6: mcml_mux4_x1 tt 305.4 mV (101.8 %), ss 262.2 mV
(97.1 %); mcml_and3_x1 the same; mcml_ao21_x1 tt 306.2 mV (102.1 %), ss
265.1 mV (98.2 %); mcml_dff_x4 tt 304.2 mV (101.4 %), ss 270.2 mV
(100.1 %); mcml_dlat_x1 tt 306.3 mV (102.1 %), ss 271.0 mV (100.4 %): all
pass.

**Load linearity** (`reports/sizing.md`, "Load linearity"; level-1 X1 load,
r at VOH / r at VOL, and the worst ratio over every level and drive; the
design's own bound 2.0, issue 10's 1.5 in `reports/unmet.md`):

| corner | level-1 X1: r at VOH / r at VOL (kOhm) | ratio level 1 X1 | worst ratio over all levels and drives (where) | result |
|---|---|---|---|---|
| ff | 7.50 / 11.44 | 1.53 | 1.57 (level ao21 X2) | pass |
| fs | 10.40 / 18.00 | 1.73 | 1.81 (level ao21 X1) | pass |
| sf | 9.86 / 15.99 | 1.62 | 1.68 (level ao21 X1) | pass |
| ss | 15.19 / 27.36 | 1.80 | 1.87 (level ao21 X4) | pass |
| tt | 10.16 / 17.01 | 1.67 | 1.74 (level ao21 X1) | pass |

**Pre-layout estimate of the chain targets** (`reports/sizing.md`, last
section; `size.py estimate`). The targets are measured after extraction;
before the new layout exists the MUX2 X1 and DFF X4 are simulated as
schematics in a chain of identical cells, tt, 50 ps edges, with an explicit
wiring capacitance to ground on every output rail and every internal rail
of the flip-flop. Main's extracted MUX2 X1 has about 12 fF of its own per
rail (the intercept of delay against load, issue 10); its devices give
4.1 fF per rail in the models (AC at the outputs, tt), so its wiring was
about 8 fF. The compacted slice (half-row bands, pair devices side by side,
fewer and shorter rails; the new devices give 4.6 fF) is estimated at
**4 fF** per rail; 8 fF (main's wiring) is the pessimistic bound.

| wiring per rail | MUX2 X1 A->Z FO4 rise / fall (ps) | MUX2 X1 toggle FO1 (GHz) | MUX2 X1 at 1 GHz: swing held / mean / ripple (uA) | DFF X4 divide-by-two (GHz) |
|---|---|---|---|---|
| 4.0 fF | 243 / 228 | 0.71 | 70 % (short) / 23.3 / 2.95 | 0.71 |
| 8.0 fF | 286 / 265 | 0.55 | 50 % (short) / 23.3 / 2.34 | 0.65 |

(At VDD/6, with the same pairs and the 4-finger latch data pair: 254 / 159
ps, 0.71 GHz, 2.73 µA, DFF 1.19 GHz at 4 fF.) What this predicts for the
targets of issue 10 (measured after layout by `make compare` and
`make upset`; the lead replaces the estimates in `reports/unmet.md` with
those measurements):

* **MUX2 X1 A→Z at fanout 4 ≤ 200 ps: expected to miss.** 243 / 228 ps
  (rise / fall) at 4 fF, 286 / 265 ps at 8 fF. The swing is 1.5× that of
  VDD/6 at the same current, but the edges are sharper (gain 1.7–2.4
  against 1.3–1.5) and the rise/fall asymmetry of VDD/6 (the select pair's
  leakage routed into one output) is gone: the worse edge is a little
  faster than at VDD/6 (254 ps), the better one slower (159 ps).
* **MUX2 X1 toggle ≥ 1.5 GHz at fanout 1: expected to miss** (0.71 GHz at
  4 fF, 0.55 at 8 fF, as at VDD/6). Reaching 90 % of the swing takes about
  2.3 RC, with R = 12.5 kΩ and 15–20 fF per rail at fanout 1.
* **DFF X4 divide-by-two ≥ 3 GHz: expected to miss** (0.71 GHz at 4 fF,
  0.65 at 8 fF; 1.19 GHz at VDD/6): the internal rails carry the 12-finger
  hold pairs and the 8-finger data pair of the next latch (the data pair
  doubled for the clock steer at ss, §3), charged over 1.5× the swing.
* **Supply ripple ≤ 2.0 µA at 1 GHz at full swing: expected to miss** — the
  ripple is 2.3–3.0 µA, and the output does not reach full swing at 1 GHz
  (70 % at 4 fF).
* **Mean supply ≤ 29.5 µA: expected to be met** (23.3 µA at tt; the X1
  tail current follows the PMOS corner: 14.1 µA ss, 37.1 µA ff).
* **Area ≤ 72.6 µm²**: a layout figure (slice helper); the loads are
  larger than the first design's (2 × 0.41 × 0.75 = 0.62 µm² a side for
  the MUX2 against 0.09, for the linearity).
* **DFF X4 critical charge ≥ 10.1 fC: expected to be met, not measured.**
  Q_crit ≈ C_rail · ΔV + I_tail · t_strike: the swing is the first
  design's 0.30 V, the X4 tail 96 µA (80 µA before) and the rails carry
  more capacitance (wider hold and data pairs); the first design had
  21.4 fC at tt. `make upset` after layout decides.

## 4. Latch

Template: clock pair (bottom) steers the tail either to the data pair (CK
high, transparent) or to the cross-coupled hold pair (CK low). The clock
pair must carry ≥ 98 % of the tail current in both clock states, and in
hold, when D moves, Q must stay above 0.6 · VDD/4 and be back at
≥ 0.95 · VDD/4 1.05 ns later (hold bench and delay bench, every drive and
corner): the first design's criteria. The data pair is 8 × 0.50 µm (§3:
the clock pair's steer at ss), the hold pair 12 × 0.50 µm (three times the
VDD/6 data pair: with 8 × 0.50 the X8 latch held only 138 mV of 180 at ss
at VDD/6). Measured (`reports/sizing.md`): clock steer 0.986 (on) / 0.988
(hold) at ss, ≥ 0.995 elsewhere; Q in hold dips to 181 mV at ss X1 (0.67 ·
VDD/4) and is back at 263.3 mV (0.975) 1.05 ns later; D swing 1.026–1.031
of VDD/4, NM ≥ 145.7 mV (0.54), load ratio ≤ 1.85. D→Q 233 ps, CK→Q
346 ps at tt X1; 188 / 262 ps at X4.

## 5. Bias cell `mcml_bias` (spice/mcml_bias.sp)

Pins `VDD VSS VN VP`, no enable and no reference pin: the cell starts by
itself and its only reference is a ratio of equal resistors. One cell
drives the shared VN and VP tracks. It is drawn in the slice by the
generator, so it uses only sg13_lv_nmos/pmos fingers within the slice's
class limits, L ≤ 2 µm, and straight rppd segments; `size.py` checks these
limits on the netlist.

* **VP**: MVP, an NMOS switch (0.5/0.13 µm, gate VDD), holds the VP track
  at VSS. The loads' gates carry no DC current; the switch only has to hold
  the track against the loads' gate coupling, which is differential and
  mostly cancels. (A resistor divider or a loop could not give a lower VP,
  and any higher VP breaks the linearity target, §2.)
* **Resistors**: eight equal rppd segments RD1–RD8, 0.5 × 14.5 µm, 7.5 kΩ
  each (`res_typ`): t75 = (3/4) VDD after two (the output-low reference,
  swing = VDD/4), t50 = VDD/2 after four (start-up bias of the OTA tail).
  Divider current VDD/60 kΩ = 20 µA at 1.2 V. The resistors no longer
  set the current (the first design's R0 did): the swing is still a ratio
  of equal resistors, process- and temperature-independent.
* **Loop N**: a half-gate replica with the level-1 X1 tail and pair and
  the replica load MLP (gate VP), on device MSP (gate VDD), off device MFP (gate t75, a low input,
  drain VDD, where a gate's off side sits), tail MTP (gate VN). OTA N moves
  VN until nb = t75, so the load drops VDD/4 at the on-side current, and the
  tail carries that plus the off device's leakage, at the drain voltage a
  level-1 tail has in a gate.
* **OTA N**: symmetrical (NMOS pair MNA/MNB 4 × 0.50/0.13 µm, PMOS diodes
  MNC/MND 2 × 0.50/1.0 µm, output mirrors MNE/MNF 0.5/2 µm, NMOS mirror
  MNG/MNH 0.5/2 µm), single stage, dominant pole at the output. The input
  common mode is high (t75 = 0.9 V at tt; 1.0 V at the VDD/6 of the previous sizing): a long-channel pair (1 µm, low
  threshold by the reverse short-channel effect) sat with its drain 0.12 V
  above its source, in triode, and the loop's residual error was 10 mV at
  tt and 14 mV at ss; the short pair with the longer diodes leaves
  3–5 mV. Tails: MNT (0.5/1, gate VN) mirrors the replica tail, MNS
  (0.3/2, gate t50) keeps the OTA alive when VN is still 0 at power-up.
* **Compensation**: MCN, a PMOS gate capacitor (8 × 0.60/2 µm, source,
  drain and bulk at VDD) on VN.

Device list (`tech/sizes.json` levels.bias; instance X*NAME* is device
*NAME*; nf × wf / L in µm):

| devices | type | nf × wf / L | role |
|---|---|---|---|
| RD1–RD8 | rppd | 0.5 / 14.5 (w / l) | divider: t75, t50 |
| MVP | nmos | 1 × 0.50 / 0.13 | holds VP at VSS |
| MSP, MFP | nmos | level-1 X1 pair, 4 × 0.50 / 0.13 | replica on and off devices |
| MTP | nmos | X1 tail, 2 × 0.80 / 0.50 | replica tail |
| MLP | pmos | replica load, 2 × 0.44 / 0.75 | replica load: sets the tail current |
| MNT | nmos | 1 × 0.50 / 1.00 | OTA tail (gate VN) |
| MNS | nmos | 1 × 0.30 / 2.00 | OTA start-up tail (gate t50) |
| MNA, MNB | nmos | 4 × 0.50 / 0.13 | OTA input pair |
| MNC, MND | pmos | 2 × 0.50 / 1.00 | OTA PMOS diodes |
| MNE, MNF | pmos | 1 × 0.50 / 2.00 | OTA PMOS output mirrors |
| MNG, MNH | nmos | 1 × 0.50 / 2.00 | OTA NMOS mirror |
| MCN | pmos | 8 × 0.60 / 2.00 | VN compensation (gate VN, rest VDD) |

Nets: d1, t75, d3, t50, d5, d6, d7 (divider), nb, xb (replica), sn, dna, dnb, mn
(OTA). 12 NMOS, 6 PMOS, 8 rppd segments (the first design: 20, 13 and 10).

The replica's tail and pair must be the level-1 X1 sizes of
`tech/sizes.json` and its load `netlist.REPLICA_LOAD`; `size.py` passes
them as parameters and fails if the subcircuit defaults differ.

Measured (`reports/sizing.md`, bias tables; VP is 0 V at every corner):

| corner | resistors | VN (V) | VP (V) | I(VDD) (uA) | replica swing (mV) | VDD/4 (mV) | replica tail (uA) | result |
|---|---|---|---|---|---|---|---|---|
| ff | res_typ | 0.5056 | 0.0000 | 78.4 | 327.8 | 330.0 | 37.10 | pass |
| fs | res_typ | 0.4715 | 0.0000 | 54.3 | 297.5 | 300.0 | 23.21 | pass |
| sf | res_typ | 0.5411 | 0.0000 | 55.0 | 297.3 | 300.0 | 25.01 | pass |
| ss | res_typ | 0.4775 | 0.0000 | 37.2 | 266.7 | 270.0 | 14.11 | pass |
| tt | res_bcs | 0.5053 | 0.0000 | 56.7 | 297.4 | 300.0 | 24.02 | pass |
| tt | res_typ | 0.5053 | 0.0000 | 54.5 | 297.4 | 300.0 | 24.02 | pass |
| tt | res_wcs | 0.5053 | 0.0000 | 52.7 | 297.4 | 300.0 | 24.02 | pass |

Loop gain, cell alone / with 5 pF on VN and VP: DC gain 46.1 (fs) to 49.1 dB (sf), unity-gain frequency 30.7–100.4 MHz alone and 0.70–2.75 MHz with 5 pF, phase margin 48.9 (ff)–59.2° alone and 89.1–89.6° with 5 pF. The replica swing is 0.988–0.993 of VDD/4 (the OTA's residual error, 2–3 mV); the supply current 37–78 µA (54.5 µA at tt, of it 20 µA the divider and 24 µA the replica).

Benches (all in `size.py`, every corner): the operating point; start-up
from a 1 µs supply ramp (the replica output must be within 2 mV of the
operating point 1.9 µs after the ramp ends); a +5 % supply step (the replica
output must move less than 2 mV from 0.5 µs to 2 µs after it); and the loop
gain, broken at the replica tail's gate by Middlebrook's double injection (a
series voltage source and a shunt current source, two AC runs,
T = (Tv·Ti − 1)/(Tv + Ti + 2)), with the cell alone and with 5 pF on VN and
VP; phase margin ≥ 45° required.

## 6. Converters (spice/mcml_conv.sp)

Both come in X1, X2 and X4 (`mcml_c2m_x1` … `mcml_m2c_x4`; the table rows
`levels.c2m.X*`, `levels.m2c.X*` are copied from these subcircuits, and
`size.py` refuses a subcircuit for a drive the process view does not list).
MOS only, whole fingers of the widths pemsyn draws. A drive Xn is the X1
circuit with every finger count times n, as the gates scale: the tail
carries n · 24 µA (tt) from VN, the c2m's MCML stage is the level-1 Xn stage, its
inverter MIN/MIP grows with the pair it drives, the m2c's comparator and
mirrors carry n times the current into n times the load and its output
inverter MI2 is sg13g2_inv_n's. `size.py` checks it: the replica-like
devices must be the level-1 sizes of their drive, every other device the X1
device times n, but for the m2c's balance device, whose finger width it
searches again at every drive (below).

| device | c2m X1 | X2 | X4 |
|---|---|---|---|
| MIN (nmos) / MIP (pmos) | 1 × 0.50 / 2 × 0.50, L 0.13 | 2 × 0.50 / 4 × 0.50 | 4 × 0.50 / 8 × 0.50 |
| MT (tail) | 2 × 0.80 / 0.50 | 4 × 0.80 / 0.50 | 8 × 0.80 / 0.50 |
| M1P, M1N | 4 × 0.50 / 0.13 | 8 × 0.50 / 0.13 | 16 × 0.50 / 0.13 |
| MLZ_P, MLZ_N | 2 × 0.435 / 0.75 | 4 × 0.435 / 0.75 | 8 × 0.435 / 0.75 |

| device | m2c X1 | X2 | X4 |
|---|---|---|---|
| MT (tail) | 2 × 0.80 / 0.50 | 4 × 0.80 / 0.50 | 8 × 0.80 / 0.50 |
| M1P, M1N | 2 × 0.40 / 0.13 | 4 × 0.40 | 8 × 0.40 |
| MPD1, MPD2 | 1 × 0.50 / 0.13 | 2 × 0.50 | 4 × 0.50 |
| MPM1, MPM2 | 2 × 0.50 / 0.13 | 4 × 0.50 | 8 × 0.50 |
| MND / MNM | 1 × 0.60 / 1 × 0.65, L 0.13 | 2 × 0.60 / 2 × 0.65 | 4 × 0.60 / 4 × 0.65 |
| MI1N / MI1P | 1 × 0.30 / 1 × 0.60, L 0.13 | 2 × 0.30 / 2 × 0.60 | 4 × 0.30 / 4 × 0.60 |
| MI2N / MI2P | 1 × 0.74 / 2 × 0.56, L 0.13 | 2 × 0.74 / 4 × 0.56 | 4 × 0.74 / 8 × 0.56 |

(nf × wf / L in µm.) The PMOS devices wider than the slice's 0.63 µm PMOS
finger (MIP 1.00, MPM 1.00, MI2P 1.12 µm) are split into two fingers of
the same total width.

**CMOS to MCML, `mcml_c2m_x*`**, pins `A Z_P Z_N VDD VSS VN VP`. The
inverter MIN/MIP makes AN; A and AN drive a level-1 stage of the drive:
tail MT (gate VN), pair M1P (gate A, drain Z_N) and M1N (gate AN, drain
Z_P), loads MLZ_P, MLZ_N (gate VP). Since the stage is the library's own,
its levels are the library's (high VDD, low VDD − ΔV) and track the bias;
its pair gates see 0 and VDD, so it switches completely. The table entry
also gives it `tail`, `pair`, `load` (the level-1 sizes of its drive). Its
off device has no leakage, so its swing is above a level-1 gate's (204.9 mV
at tt, 187.7 mV at ss: the bias adds a gate's off-device leakage to the
tail). The
inverter hardly moves the duty cycle or the delay (X1: worst case over the
corners 1.8 % with MIN/MIP = 0.5/1.0 µm, 1.8 % with MIN = 2 µm, 1.1 % with
a weak MIP = 0.3 µm; X4 with an X1-size inverter: delays within 7 ps and
duty-cycle errors within 0.15 % of the 4-finger one at tt, ss, ff), so
it keeps the sg13g2-like 0.5/1.0 µm widths (MIP now two 0.5 µm fingers)
and grows with its pair, which
keeps the A-to-AN skew of X1 at every drive.

**MCML to CMOS, `mcml_m2c_x*`**, pins `A_P A_N Z VDD VSS VN VP`. A
symmetrical comparator: pair M1P/M1N (2 × 0.40 µm: 40 % of a level-1
input's gate width of the same drive, so any MCML output drives it) on the
tail MT (gate VN) into PMOS diodes MPD1/MPD2; MPM1 mirrors the A_P side
current up into Y, MPM2 and the NMOS mirror MND/MNM the A_N side current
down from Y, so Y swings from rail to rail; inverters MI1N/MI1P (small to
keep Y fast; 0.30 µm is the narrowest finger that holds a contact, Cnt.a +
2 · Cnt.c, and pemsyn refuses narrower ones: the first sizing had 0.20 /
0.40, which the layout could not contact) and MI2N/MI2P (the sg13g2_inv_n
devices) drive Z = A. Y is pulled up through one mirror and down through
two, so MNM sets the balance of rise and fall: `size.py all` bisects its
finger width (50 nm steps, 0.50–0.80 µm, the drive's finger count) for the
smallest worst-case duty-cycle error over the corners and fails if a
netlist differs: 0.65 µm at every drive (0.63 %, 0.62 %, 0.61 % at X1,
X2, X4). A 5T amplifier (PMOS mirror load) was not used: by hand estimate
its output only falls to the pair's source, 0.5–0.65 V, too close to an
inverter's threshold. Bleeder currents (from VN) in the PMOS diodes were
tried: a weak one moved the delays by ≤ 3 ps, stronger ones unbalanced
rise and fall (tr up to 460 ps at tt).

Benches (every drive at every corner, `reports/sizing.md`; an Xn
converter sees n times the X1 load): the c2m is driven by the sg13g2
inverter of its drive (inv_1, inv_2, inv_4) from an ideal source, loaded by
n × (two X1 level-1 inputs + 5 fF per line) ('std', the gates'
delay-bench load) and, in a second copy, by the bottom input (S1) of an X4
level-3 gate + 5 fF ('heavy'); the m2c is driven by a level-1 gate of its
drive and loads sg13g2_inv_n + n × 10 fF. The input runs one 100 MHz
period, then two periods each at 500, 714, 1000, 1429 and 2000 MHz.
Fan-out bench (c2m): Z drives the select input S of 2n level-2 X1 gates
(MUX2 X1, the mcml_l2 template with the level-2 X1 sizes) and 2.5 fF of
wire per select input on each line (the delay bench's 5 fF per two inputs:
20 fF a line for eight), one 100 MHz period; the 20–80 % transition of
Z_P − Z_N between its settled levels, as the Liberty measures one, must
stay within the Liberty's largest transition, `default_max_transition` of
`lib/pemsyn_typ_1p20V_25C.lib` (0.8 ns, the top of its slew axis; `spec.py` reads it
there). So X4 drives eight MUX2 select inputs, X2 four, X1 two.
Targets: c2m swing within ±5 % of VDD/4,
tail current as the gates' (±10 % of n · 24 µA at tt, ±10 % of n times the
replica's tail at every corner), the heavy X4 gate's swing ≥ 95 % of VDD/4
once settled, eye centre (the output half a half-period after the input
edge plus the slow-period delay) beyond 0.6 · VDD/4 (the noise margin restores the rest) up to ≥ 500 MHz,
fan-out transition ≤ 0.8 ns; m2c settled levels within 5 % of VDD of the
rails, eye centre below 10 % and above 90 % of VDD up to ≥ 1 GHz; both
|duty(out) − duty(in)| ≤ 5 % at 500 MHz. The m2c's balance device MNM is
searched between 0.50 and 0.80 µm (the ends of the earlier 0.30–1.50 µm
range no longer switch at every corner with the smaller input swing, and
1.50 µm exceeds the slice's NMOS finger) and stays 0.65 µm at every drive
(worst duty-cycle error 0.63 %, 0.62 %, 0.61 % at X1, X2, X4). Every target
is met at every drive and corner:

| drive | corner | c2m delay std r/f (ps) | c2m heavy r/f (ps) | c2m fan-out transition r/f (ps) | c2m swing (mV) | c2m DCD | c2m I static / 500 MHz (µA) | m2c delay r/f (ps) | m2c DCD | m2c I static / 500 MHz (µA) |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | ff | 125 / 117 | 170 / 161 | 218 / 216 | 331.9 | -0.43 % | 37.5 / 39.3 | 187 / 177 | -0.46 % | 76.9 / 95.8 |
| X1 | fs | 178 / 169 | 236 / 227 | 305 / 303 | 302.4 | -0.45 % | 23.6 / 25.2 | 292 / 279 | -0.63 % | 50.0 / 65.9 |
| X1 | sf | 165 / 152 | 219 / 205 | 281 / 278 | 301.8 | -0.68 % | 25.4 / 27.0 | 257 / 252 | -0.25 % | 48.5 / 65.4 |
| X1 | ss | 258 / 240 | 333 / 315 | 430 / 429 | 273.3 | -0.96 % | 14.5 / 15.9 | 425 / 414 | -0.55 % | 28.5 / 42.8 |
| X1 | tt | 172 / 161 | 228 / 217 | 294 / 291 | 302.2 | -0.56 % | 24.4 / 26.0 | 270 / 262 | -0.43 % | 48.7 / 65.2 |
| X2 | ff | 124 / 116 | 108 / 100 | 217 / 216 | 331.9 | -0.39 % | 75.0 / 78.2 | 171 / 162 | -0.44 % | 153.8 / 189.4 |
| X2 | fs | 175 / 167 | 151 / 143 | 304 / 302 | 302.5 | -0.41 % | 47.2 / 50.0 | 266 / 254 | -0.62 % | 99.9 / 129.8 |
| X2 | sf | 163 / 151 | 141 / 129 | 281 / 278 | 301.8 | -0.60 % | 50.7 / 53.6 | 234 / 229 | -0.22 % | 97.0 / 128.7 |
| X2 | ss | 253 / 239 | 215 / 201 | 429 / 428 | 273.3 | -0.81 % | 28.9 / 31.4 | 384 / 374 | -0.50 % | 57.0 / 83.7 |
| X2 | tt | 169 / 160 | 146 / 136 | 293 / 291 | 302.3 | -0.50 % | 48.8 / 51.6 | 246 / 238 | -0.41 % | 97.4 / 128.4 |
| X4 | ff | 123 / 116 | 78 / 70 | 218 / 216 | 332.0 | -0.37 % | 149.9 / 156.1 | 165 / 157 | -0.42 % | 307.6 / 377.0 |
| X4 | fs | 174 / 167 | 109 / 102 | 304 / 302 | 302.5 | -0.38 % | 94.2 / 99.7 | 256 / 244 | -0.61 % | 199.8 / 258.1 |
| X4 | sf | 161 / 150 | 102 / 91 | 281 / 278 | 301.9 | -0.56 % | 101.4 / 106.8 | 225 / 221 | -0.21 % | 193.9 / 255.7 |
| X4 | ss | 252 / 238 | 158 / 144 | 429 / 428 | 273.3 | -0.76 % | 57.6 / 62.5 | 369 / 359 | -0.49 % | 114.0 / 166.0 |
| X4 | tt | 168 / 159 | 106 / 97 | 293 / 291 | 302.3 | -0.47 % | 97.5 / 102.9 | 237 / 229 | -0.40 % | 194.9 / 255.1 |

(DCD = duty(out) − duty(in), in % of the period.) c2m toggle rates 1000 MHz
(tt, sf, fs), 1429 MHz (ff), 714 MHz (ss); m2c 2000 MHz (the top of the
bench's list), 1429 MHz at ss. The X4 c2m drives eight MUX2 X1 select
inputs and 20 fF a line within the Liberty's 0.8 ns at every corner (the
fan-out column, worst 430 ps at ss), and the heavy X4 level-3 gate swings
263 mV at ss (97.4 % of VDD/4). The m2c's tail current is 13.1–139.7 µA over
the drives and corners (it follows the PMOS corner like the gates').

## 7. Open items

* **Linearity against complete switching.** With one PMOS load at 1.2 V the
  1.5× linearity target of issue 10 allows at most VDD/6 (§2), and at
  VDD/6 the off devices of 3-high stacks leak 10–20 % of the tail at ss
  (level 3 swung 79–80 % of VDD/6 at ss, AO21 78 %, the latch in hold with
  D opposing 90 %; model check after extraction: mcml_mux4_x1 90.4 % and
  mcml_ao21_x1 85.5 % at tt, mcml_dff_x4 89.3 % at ss). Complete switching
  of every cell comes first, so the swing is VDD/4 (§2) and the load ratio
  is 1.5–1.9 (§3): the linearity target stands in `reports/unmet.md`. Ways
  out, none taken here: 2-high stacks only (MUX4, AND3, OR3, AO21 built
  from 2-level gates, which would allow a smaller swing but not VDD/6 for
  the latch's clock steer), or a load that is not a single PMOS.
* Mismatch: no Monte Carlo (`mos_tt_mismatch` exists in the kit). The
  pairs are 2 µm × 0.13 µm; offsets of a few mV come straight off NMs of
  120–180 mV.
* rppd corners are only run at tt for the bias cell, not combined with the
  MOS corners in the gate benches (the resistors now set only the swing's
  ratio, not the current).
* `make -C spice all` (a fresh search of the pair widths) has not been run
  on this design: the table's pairs were chosen by the speed scan (§3) at
  VDD/6 and verified at VDD/4 with `make -C spice blocks`; the search
  returns the narrowest pairs that meet the targets, not the fastest.
* The tail current follows the PMOS corner (about 14 µA at ss, 37 µA at ff
  for X1): the Liberty corners see that spread in delay and power.
* The c2m fan-out bench loads the select lines with lumped wire capacitance
  (2.5 fF per input); a routed select bus has distributed RC.
* The delay bench uses one fixed load (two X1 inputs, 5 fF); the chain
  targets are estimated in §3 and measured by `make compare`.

## 8. Run time of the benches

`make -C spice test` verifies every level at every drive at the check
corners (load linearity included), the bias cell and every drive of both
converters: about 2 min with three jobs on the shared machine for the
present table. The rest of this section is the earlier bench
optimisation, measured on the first design's table. Where the time
went before (546 s of ngspice CPU in 66 decks, one thread a deck): each gate
deck held the DC sweeps and the delay bench in one netlist, so every point
of a DC sweep solved the delay bench's gates too (level 3: a driver, a copy
of the gate and two fan-out gates for each of three inputs, 13 gates where
the sweep needs one), and the delay bench ran its 5 ns at 1 ps steps (the
print step caps ngspice's time step). A level-3 deck ran 19–27 s, of it
13–19 s the transient and 4–7 s the three DC sweeps and the operating
point; a latch deck 12–13 s,
8 s of it the delay bench.

What changed, and what it does to the numbers:

* The DC bench and the delay bench are separate decks. The delay deck keeps
  the whole netlist of the old deck (the gate under test, static, and for
  the latch the hold bench), so its transients see the bias cell loaded as
  before: at 1 ps steps every delay, hold and steer number was bit for bit
  the old one. The DC deck holds the gate under test and the bias cell, the
  netlist the search has always used; its sweeps run 4–5 times faster. Its
  numbers move because the delay bench's gates no longer load VN and VP
  with their gate leakage (level 3 X8 tt: VN 15 µV, VP 61 µV): swing
  ≤ 0.07 mV, NM ≤ 0.044 mV, tail current ≤ 0.024 µA, gain ≤ 0.0003.
* The delay bench steps at 5 ps (`stimulus.CHAIN_STEP`). A delay is a 50 %
  crossing interpolated between time points where the output is nearly
  straight: ≤ 0.10 ps against 1 ps steps (3 ps: 0.044 ps, for 18 % more
  time). The latch keeps 1 ps: its held output is a peak, which 3–5 ps
  steps cut by 0.26 mV and 2 ps by 0.06 mV.
* Kept as they were: the DC step (0.002 V; 0.004 V moves NM by up to
  0.016 mV and saves 0.1 s a sweep once the sweep solves one gate), the
  converter and bias benches (their numbers are identical), every corner,
  drive and check.
* The decks with the most analysis points start first, so no long deck
  starts last on an idle core.

Largest change of each metric against the old benches, tt and ss, every
drive (raw numbers, before rounding):

| level | corner | Itail (µA) | swing (mV) | NM (mV) | gain | delay (ps) | latch D→Q, CK→Q, steer, hold |
|---|---|---|---|---|---|---|---|
| 1 | tt / ss | 0.007 / 0.008 | 0.023 / 0.024 | 0.010 / 0.005 | 0.00005 / 0.00007 | 0.061 / 0.102 | |
| 2 | tt / ss | 0.015 / 0.016 | 0.045 / 0.046 | 0.024 / 0.019 | 0.00013 / 0.00018 | 0.088 / 0.053 | |
| 3 | tt / ss | 0.023 / 0.024 | 0.069 / 0.068 | 0.044 / 0.037 | 0.00023 / 0.00029 | 0.062 / 0.056 | |
| and2 | tt / ss | 0.015 / 0.016 | 0.045 / 0.046 | 0.025 / 0.019 | 0.00013 / 0.00018 | 0.079 / 0.056 | |
| and3 | tt / ss | 0.023 / 0.024 | 0.070 / 0.068 | 0.044 / 0.037 | 0.00023 / 0.00030 | 0.051 / 0.035 | |
| ao21 | tt / ss | 0.015 / 0.016 | 0.047 / 0.048 | 0.028 / 0.025 | 0.00016 / 0.00020 | 0.060 / 0.040 | |
| latch | tt / ss | 0.015 / 0.015 | 0.043 / 0.048 | 0.024 / 0.021 | 0.00012 / 0.00017 | | 0 (identical) |

Bias cell and X1 converters: identical. In the reported figures (rounded)
this is one unit of the last digit where a value sat near a rounding edge:
over all five corners (`make -C spice blocks`, 280 rows) 7 of 260 delays
moved by 1 ps, 111 swings and 61 NMs by 0.1 mV, tail currents by up to
0.04 µA, one gain by 0.01; latch timing and hold figures did not move, and
no result changed.

Time on two cores (`taskset -c 0,1 make -C spice test JOBS=2`). The
machine is shared with other jobs, whose load moves these figures by tens
of percent, so the old and the new benches were also run alternately and,
deck by deck in random order, on one core:

| run | before (66 decks) | after (136 decks) |
|---|---|---|
| two cores, machine nearly idle (load 1.7) / shared (load 8) | 5:58, 546 s CPU | 4:27, 241 s CPU |
| two cores, alternately, load 10–13, first round | 5:12, 597 s CPU | 5:53, 411 s CPU (its decks got 1 core in 1.7) |
| two cores, alternately, load 10–13, second round | 5:33, 545 s CPU | 2:57, 294 s CPU |
| one core, interleaved deck by deck: CPU of all decks | 667 s | 382 s |
| of it: gates without the latch / latch / bias / converters | 535 / 96 / 10 / 26 s | 172 / 99 / 9 / 102 s |
| the same durations scheduled on two workers | 346 s | 191 s |

The gates take a third of their time; the latch keeps its 1 ps steps; the
converters now bench three drives each and the c2m's fan-out (18 decks
instead of 4), 76 s of the new total.
