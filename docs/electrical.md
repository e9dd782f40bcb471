# PEMSYN electrical design (IHP SG13G2, 1.2 V)

This fixes the library's electrical targets and explains where every device
size comes from. The sizes themselves are found by simulation
(`spice/size.py`, kit models `cornerMOSlv.lib`, devices `sg13_lv_nmos` and
`sg13_lv_pmos`) and land in `tech/sizes.json`; every measured number quoted
below is from `reports/sizing.md`, which the same run writes. Run
`make -C spice all` to size everything and report (search of every gate
level, then the bias cell and the converters), `make -C spice blocks` to
keep the gate levels of the table (verified at every corner, not searched
again) and size only the bias cell and the converters (5 minutes with three
jobs on a shared machine; the current table was written this way, see §7),
`make -C spice test` to re-verify every row of the table, the bias cell and
every drive of the converters at the check corners (3 minutes on two
cores of the shared machine, §8), `make -C spice check-bad` for the bad-input tests and
`make -C spice unit` for the unit tests of the measurement arithmetic.

The benches take the process facts from the process view `pemsyn tech`
writes (`build/tech.json`, docs/views.md; `TECH=` names another): the
corners (model section, temperature, supply), the check corners (tt and ss,
at which `test` runs), the drive rows of the table (X1, X2, X4, X8: a new
drive is a new row of `drives` and a sizing run) and the narrowest and widest
finger pemsyn draws. The targets below are the sizing's own specification
and live in one place, `spice/spec.py`; `tech/sizes.json` carries the
nominal supply (that of the tt corner), the swing and the X1 tail current
from there, and `test` refuses a table that states others or whose gate
rows are not its X1 row times the drive (the rows the benches verify).

Corners: tt 25 °C, sf and fs 25 °C, all at 1.20 V; slow = `mos_ss`, 1.08 V,
125 °C; fast = `mos_ff`, 1.32 V, −40 °C. Resistors use `res_typ` at every
corner; the bias cell is also run with `res_wcs` and `res_bcs` at tt.

The code follows OpenRAM's split: `stimulus.py` writes the decks,
`ngspice.py` runs them (each in `build/spice` beside the kit's
`.spiceinit`, with `PDK=ihp-sg13g2` set for the run and one thread a deck),
`measure.py` turns their numbers into metrics and misses against
`spec.py`, `search.py` holds the searches and the verification benches,
`netlist.py` the hand-sized subcircuits and the layout limits, `table.py`
and `report.py` the outputs, `size.py` the command line.

## 1. Targets

| quantity | target | checked as |
|---|---|---|
| swing ΔV (single-ended, = VOH − VOL; differential ±ΔV) | **VDD/4**: 300 mV at 1.2 V, 270 mV slow, 330 mV fast | measured swing within ±5 % of VDD/4 at every level, drive, corner; the −5 % bound is the complete-switching check |
| tail current | **X1 = 20 µA at 1.2 V**, X2/X4/X8 = 40/80/160 µA; the bias scales it with VDD (I = (VDD/4)/R0) | measured tail current within ±10 % of X · 20 µA · VDD/1.2 |
| noise margin | **NM ≥ 0.4 · VDD/4** (120 mV typ, 108 mV slow, 132 mV fast) | from the DC transfer curve of every input |
| gain | peak small-signal gain > 1 | from the DC transfer curve |
| latch | clock pair carries ≥ 98 % of the tail current in both clock states; in hold, Q never drops below 0.6 · VDD/4 when D moves and is back to ≥ 0.95 · VDD/4 1.05 ns later | hold bench and delay bench |

Noise margin is measured, not modelled: the differential transfer curve
V(Y)−V(YN) against V(A)−V(AN) is swept over ±VDD/4 around the input common mode
VDD − ΔV/2; VIH and VIL are the inputs where |gain| = 1; NM = min(VOH − VIH,
VIL − VOL) with VOH/VOL the gate's own output levels (so a chain of equal gates
is covered). Being differential volts, it is also the noise one input wire
alone may carry.

## 2. Reasoning, redone for 1.2 V

**Swing.** The seed library at 0.18 µm used 320 mV at 1.8 V, 20 µA, NM 100 mV
(000, §3.1 Table 3.1). At 1.2 V two limits close in on ΔV:

* Upper limit, top pair out of triode: the on device of the top pair has its
  gate at VDD and its drain at VDD − ΔV, so it stays saturated while
  ΔV < Vth (000, §2.2.2: "Vgd = R_D·I_SS ≤ V_T,n"). The body-affected Vth of
  the top-pair devices is 0.49–0.54 V at all corners (level-3 table in
  `reports/sizing.md`); at ss the top on device XD31 has Vds − Vdsat = +122 mV.
* Upper limit, PMOS load in triode: the load drops ΔV at
  |Vgs| = VDD − VP. Measured (level 3, load XL2): tt |Vgs| 0.862 V,
  |Vth| 0.41 V, Vds 0.302 V against Vdsat 0.378 V; ss 0.267 V against 0.422 V;
  ff 0.333 V against 0.346 V. The load is in triode at every corner, at ff only
  just (13 mV). A larger ΔV would push the fast-corner load into saturation
  (output resistance no longer ≈ ΔV/I, and a 003 §5.4 note: "the PMOS loads
  must operate in the linear region").
* Lower limit, complete switching: the off device of a pair sits ΔV below the
  on device's Vgs, so its share of the tail current falls by one decade per
  subthreshold slope (≈ 100 mV/decade at 125 °C). With ΔV = 270 mV at ss the
  off devices of a level-3 stack carry 0.28, 0.21 and 0.09 µA of 17.6 µA
  (≈ 3 %), and the swing is 261.8 mV = 97.0 % of VDD/4 (the Carleton 95 %
  voltage swing ratio, 003 §2.5.5, is the limit). The condition ΔV ≥ VDD − Vx − Vt for the
  off device (003 §5.1.1, eq. 5.1.2) is what the swept transfer curve checks.

ΔV = VDD/4 sits between these limits at every corner. It is a ratio of VDD
because the bias cell derives it from a divider of equal poly resistors, which
is process- and temperature-independent; the slow corner loses swing
(270 mV) together with supply, the fast corner gains both. The bias
replica carries the leakage of an off pair device like a gate (§5), so the
leakage of the gates' off devices no longer comes off the low-side swing.

**Tail current and delay.** The delay is ≈ 0.69 · C · ΔV / I (000 §3.1,
τ = V_SWING/I_bias·(Ci + CL); 003 §2.5.1). With I = 20 µA and ΔV = 300 mV,
the measured level-1 X1 delay at tt, 125 ps (load: two X1 level-1 inputs plus
5 fF per output line), corresponds to C = t·I/(0.69·ΔV) = 12 fF per output.
X2/X4/X8 double the current and every device each step, so the gate's own
capacitance grows with I while the fixed load does not: 125 → 72 → 47 → 35 ps
(tt). X1 power is 24 µW at 1.2 V (20 µA); the load resistance is
ΔV/I = 15 kΩ. 20 µA is the seed library's bias current (000, Table 3.1); at
1.2 V it gives level-1 delays near 125 ps with the small devices found below.
Over the corners the measured X1 tail current is 17.5 µA (ss, −2.7 % of
18 µA) to 22.2 µA (ff, +1.0 % of 22 µA).

**Headroom of the tail.** Tail: 4 fingers × 1.0 µm, L = 1.0 µm (X1 W/L = 4),
VN 0.39–0.44 V, Vdsat 0.15–0.23 V. L is long for matching and for a Vds
dependence the replica can correct; the replica in the bias cell runs its tail
at the drain voltage it has in a level-1 gate (see §5), so the remaining
error is the difference between levels: level 1 to level 3 is within 0.7 %
at every corner. In the deepest stack (level 3, ss) the tail has
Vds = 0.454 V against Vdsat = 0.231 V.

**Stack and input levels (decision).** Every input of every level takes the
level-1 output levels: high = VDD, low = VDD − ΔV. No input is level-shifted,
and every output of every cell drives any input of any cell. This works
because the on device of a lower pair is a switch in triode (Vds 28–41 mV in
the level-3 table), exactly as 003 §5.2.2 describes ("the cascading of the
NMOS transistors ... causes the lower-level transistors ... to operate in
triode when their respective branches are on"); the node under a pair sits one
top-pair Vgs below VDD and the lower off device is ΔV below its on partner.
The lower pairs must be wider than the top pair to keep that triode drop
small, as in the seed's tables (000, Table 3.13: W1 3.6 > W2 3.0 > W3 2.6 µm).
The cost is delay on the lower inputs: at tt X1, level 2 S 228 ps against
A 147 ps; level 3 S1 468 ps, S0 365 ps, D3 233 ps. Timing views must keep
per-pin delays; put critical signals on top inputs. `docs/headroom.md`
shows every node of the level-3 stack.

**PMOS loads.** One load size for every level: 1 finger × 0.5 µm,
L = 0.18 µm, X-drive = X fingers. VP is set by the bias cell so that
load × on-side current = ΔV; it ranges 0.185 V (ss) to 0.512 V (ff), 0.339 V at tt.
The L and W were chosen so that VP stays well inside the bias amplifier's
output range at every corner and the load is in triode (above).

## 3. Sizes (found by simulation)

`spice/size.py all` searches, per level, the smallest pair finger width (step
0.05 µm over the fingers pemsyn draws, 0.30–1.615 µm in the process view,
so 0.30–1.60 µm; 2 fingers at X1, 4 if 2 × 1.60 µm does not pass) that
meets every DC target above at all five corners at X1 and X8, shrinking one
pair at a time from the top of the stack down while the whole gate keeps
passing. Then it verifies every drive at every corner, including the delay
bench; if a level misses there, it widens its pairs by one step and verifies
again (the latch needed one step). X2/X4/X8 multiply every finger count of X1
by 2/4/8 at the same finger width, so VN and VP are the same at every drive.

| level | tail | pairs, bottom (next to tail) → top | load |
|---|---|---|---|
| 1 (buffer) | 4 × 1.00 / 1.00 | 2 × 0.70 / 0.13 | 1 × 0.50 / 0.18 |
| 2 (mux2) | 4 × 1.00 / 1.00 | 4 × 0.85 / 0.13; 2 × 1.15 / 0.13 | 1 × 0.50 / 0.18 |
| 3 (mux4) | 4 × 1.00 / 1.00 | 4 × 1.10 / 0.13; 8 × 0.95 / 0.13; 4 × 1.20 / 0.13 | 1 × 0.50 / 0.18 |
| latch | 4 × 1.00 / 1.00 | clock 2 × 1.40 / 0.13; data 2 × 1.25 / 0.13; hold 2 × 1.40 / 0.13 | 1 × 0.50 / 0.18 |

(nf × wf / L in µm, X1.) Every finger is ≤ 1.60 µm, the widest the slice holds, so the layout draws exactly these fingers (the search first allowed 2.0 µm, and the generator folded wider fingers: the tail's 2 × 2.0 µm, level 2's 2 × 1.70 and level 3's 4 × 1.90 were redrawn as 4 × 1.0, 4 × 0.85 and 8 × 0.95 — same total width, but the extracted X1 buffer then swung 0.26 V at tt, since narrow fingers carry less current at the same VN. The table now holds the drawn fingers and was verified again at all five corners with `make -C spice blocks`, which also re-solved the bias cell with the 4 × 1.0 µm replica tails); the search minimises
width, so every size met its binding target with little margin against the
bias cell it was searched with (the earlier bias cell, see §7; level-1 NM at ss
108.2 mV against 108.0 mV; level-2/3 swing at ss 256.6 mV against 256.5 mV).
These sizes are kept; with the present bias cell they have more margin at
ss (level-1 NM 109.2 mV, level-2/3 swing 261.7 mV). Mismatch is not
simulated (see open items).

Measured ranges over all four drives and five corners (`reports/sizing.md`):
level 1 swing 271.1–326.9 mV, NM 109.2–133.7 mV, gain 1.34–1.46; level 2
NM ≥ 110.6 mV, gain ≥ 1.49; level 3 NM ≥ 122.7 mV, gain ≥ 1.71.

**AND-type gates: dummy stack devices.** The sizing templates are
multiplexers, where both sides of every lower pair reach the outputs
through a pair above. In an AND2 (and NAND2, AND3, AO21) one side of a
lower pair drains straight into an output. That side is stronger (it has
no device above it), which shifts the lower input's transfer curve, and
when that pair is off at 125 °C its leakage comes straight off the other
side's current. First drawn that way, the AND2 with the level-2 sizes had a
B-input NM of 80.6 mV at ss (target 108 mV) and 112 mV at tt (target
120 mV), and the extracted AND2/AND3 swung 250/243 mV at ss (target ≥
256.5 mV); no pair width up to 4 × 1.60 µm met every target (the swing then
overshoots at tt). So the direct side of each lower pair gets a dummy
device for every level above it, gate at VDD (the high input level), sized
as that level's pairs (`dummy` in the description, `MD2`, `MD3A`... in the
CDL): every path to an output is as deep as the full stack, as in the
seed's balanced gates. With the dummies, AND2 (template `mcml_and2`) passes
with the level-2 sizes and AND3 and AO21 (`mcml_and3`, `mcml_ao21`) with
the level-3 sizes, at every drive and corner: at ss X1, AND2 swing
262.3 mV, NM 111.8 (A) and 127.1 mV (B); AND3 261.4 mV, NM ≥ 123.0 mV; AO21
265.0 mV, NM ≥ 132.6 mV (`size.py` verifies them as levels `and2`, `and3`,
`ao21`, which share the sizes of levels 2 and 3 and are not searched). The
cost is area (one dummy in AND2, three in AND3 and AO21) and a little
output capacitance.

## 4. Latch

Template: clock pair (bottom) steers the tail either to the data pair (CK
high, transparent) or to the cross-coupled hold pair (CK low). A latch that
loses its state at low tail current is the known failure; the checks are the
clock pair's share of the tail current in both states (≥ 98 %, measured
0.9817–0.9996, lowest at ss X8, so only 0.17 % above the limit) and the held
output: at ss X1 Q dips to 246 mV when D moves during hold (limit 162 mV)
and returns to ≥ 95 % of VDD/4. The
first search result (clock pair 1.35 µm) held 255.7 mV at ss X8 in the delay
bench, 0.8 mV short, so the verification widened the latch pairs by one step.

## 5. Bias cell `mcml_bias` (spice/mcml_bias.sp)

Pins `VDD VSS VN VP`, no enable and no reference pin: the cell starts by
itself (below) and its only reference is a ratio of equal resistors. One
cell drives the shared VN and VP tracks. It is drawn in the slice by the
generator, so it uses only sg13_lv_nmos/pmos fingers of 0.30–1.60 µm, L ≤ 2 µm, PMOS gate
capacitors of 1.6 × 2 µm fingers, and straight rppd segments; `size.py`
checks these limits on the netlist.

**Why resistors.** The swing must be a fixed fraction of VDD at every corner
and temperature, and the X1 current (VDD/4)/R must not follow the MOS
corners. A MOS-only divider cannot give that: stacked NMOS share the VSS
bulk (body effect makes the stack unequal), the PMOS share one NWell, and a
MOS "resistor" in triode moves with Vth and mobility by tens of percent over
the corners. Equal rppd segments give an exact ratio and a sheet resistance
that moves only ±10 % (res_bcs/res_wcs) and +2 %/−1 % from 25 °C to
125 °C/−40 °C. So the cell keeps rppd, ten equal segments.

* **Resistors**: ten equal rppd segments, 0.5 × 14.5 µm body, 7.5 kΩ each
  (`res_typ`). RD1–RD8 form the divider: t75 = 0.75 · VDD after two
  segments (the output-low reference, swing = VDD − t75 = VDD/4), t50 =
  VDD/2 after four (start-up bias of the OTA tails). RN1 + RN2 = R0 = 15 kΩ
  is the loop-N replica load. Divider current VDD/60 kΩ = 20 µA at 1.2 V.
* **Loop N**: a half-gate replica with the level-1 X1 devices: tail MTN (gate
  VN), on device MSN (gate VDD) into R0, off device MFN (gate t75, a low
  input; drain VDD, where a gate's off side sits). OTA N moves VN until
  na = t75, so the on side carries exactly (VDD/4)/R0 = 20 µA at 1.2 V and
  the tail that plus the off device's leakage, at the drain voltage a
  level-1 tail has in a gate.
* **Loop P**: the same half gate (MTP, MSP, MFP) with the gate load MLP
  (gate VP); OTA P moves VP until nb = t75, so load × on-side current =
  VDD/4. The off device is what is new against the earlier bias: a gate's
  low side carries the tail current minus its off devices' leakage (at ss
  the bottom off device of level 3 carries 0.28 µA of 17.6 µA), and the
  replica now does too, so that leakage no longer comes off the gates'
  swing (level-1 ss swing 271.1 mV, was 265.7 mV).
* **OTAs**: symmetrical OTAs (NMOS pair 1.6/1 µm, PMOS diodes 1/0.5, output
  mirrors 0.5/2, NMOS mirror 0.5/2) so the outputs reach close to the rails
  (VP goes down to 0.185 V at ss). Single stage: the only high-impedance node
  is the output, so a large load on VN or VP (a block's tail and load gates)
  only lowers the dominant pole. The output mirrors are 1:8 so the unity-gain
  frequency of the cell alone stays far below the mirror poles. OTA P, whose
  output sits at 0.19 V at ss, has its output mirrors as stacks of two
  0.5/2 devices (MPE/MPK, MPF/MPL, MPG/MPI, MPH/MPJ, 1:16): a single device
  left an offset of −5.2 mV at ss and +5.1 mV at ff from its output
  resistance, the stacks −3.7 mV and +3.0 mV. OTA tails: MNT/MPT (0.5/1, gate
  VN) mirror the replica tail, so the OTA current tracks the X1 current
  (2.0–2.7 µA over the corners in a prototype run, instead of 2.6–11.7 µA
  with a tail biased from t50); MNS/MPS (0.3/2, gate t50) keep the OTAs alive when VN is still 0
  at power-up.
* **Compensation**: MCN (4 fingers) on VN, MCP (8 fingers) on VP, PMOS gate
  capacitors of 1.6 × 2 µm fingers with source, drain and bulk at VDD: at
  VN ≈ 0.4 V an NMOS gate would sit near threshold (little capacitance), a
  PMOS with its gate 0.8 V below VDD is inverted. Before OTA P had stacked
  mirrors, 4 fingers on VP gave loop P 56° at ff and 8 fingers 65°; the cell
  keeps 8 (68° now).

Device list (`tech/sizes.json` levels.bias; instance X*NAME* is device
*NAME*; nf × wf / L in µm):

| devices | type | nf × wf / L | role |
|---|---|---|---|
| RD1–RD8 | rppd | 0.5 / 14.5 (w / l) | divider: t75, t50 |
| RN1, RN2 | rppd | 0.5 / 14.5 | loop-N replica load R0 |
| MSN, MFN, MSP, MFP | nmos | level-1 X1 pair, 2 × 0.70 / 0.13 | replica on and off devices |
| MTN, MTP | nmos | X1 tail, 4 × 1.00 / 1.00 | replica tails |
| MLP | pmos | X1 load, 1 × 0.50 / 0.18 | replica load |
| MNT, MPT | nmos | 1 × 0.50 / 1.00 | OTA tails (gate VN) |
| MNS, MPS | nmos | 1 × 0.30 / 2.00 | OTA start-up tails (gate t50) |
| MNA, MNB, MPA, MPB | nmos | 1 × 1.60 / 1.00 | OTA input pairs |
| MNC, MND, MPC, MPD | pmos | 1 × 1.00 / 0.50 | OTA PMOS diodes |
| MNE, MNF, MPE, MPF, MPK, MPL | pmos | 1 × 0.50 / 2.00 | OTA PMOS output mirrors (P: stacked) |
| MNG, MNH, MPG, MPH, MPI, MPJ | nmos | 1 × 0.50 / 2.00 | OTA NMOS mirrors (P: stacked) |
| MCN | pmos | 4 × 1.60 / 2.00 | VN compensation (gate VN, rest VDD) |
| MCP | pmos | 8 × 1.60 / 2.00 | VP compensation (gate VP, rest VDD) |

Nets: t75, t50, d1, d3, d5, d6, d7 (divider), rn, na, xa (loop-N replica),
nb, xb (loop-P replica), sn, dna, dnb, mn (OTA N), sp, dpa, dpb, mp, ep, fp,
gp, hp (OTA P). 20 NMOS, 13 PMOS, 10 rppd segments. Gate pitch at (L +
0.38 µm) a finger, before the space between devices: NMOS row ≈ 42 µm
(the two replica tails have 4 × 1.0 µm fingers each), PMOS row ≈ 47 µm (of which
the capacitors 29 µm), plus ten 14.5 µm segments.

The replica devices must be the level-1 X1 sizes of `tech/sizes.json`;
`size.py` passes them as parameters and fails if the subcircuit defaults
differ.

Measured (`reports/sizing.md`, bias tables):

| corner | VN (V) | VP (V) | I(VDD) (µA) | replica swing (mV) / VDD/4 | replica tail (µA) | loop N: gain, f_u, PM | loop P: gain, f_u, PM |
|---|---|---|---|---|---|---|---|
| tt | 0.420 | 0.339 | 72.9 | 300.0 / 300 | 19.86 | 41 dB, 12.8 MHz, 79° | 42 dB, 4.5 MHz, 79° |
| sf | 0.447 | 0.375 | 71.4 | 299.7 / 300 | 19.84 | 42 dB, 12.0 MHz, 80° | 43 dB, 4.6 MHz, 78° |
| fs | 0.394 | 0.307 | 74.4 | 300.2 / 300 | 19.84 | 38 dB, 12.0 MHz, 81° | 41 dB, 4.2 MHz, 80° |
| ss | 0.435 | 0.186 | 60.9 | 273.8 / 270 | 17.50 | 35 dB, 4.4 MHz, 85° | 30 dB, 1.4 MHz, 86° |
| ff | 0.391 | 0.511 | 89.3 | 327.0 / 330 | 22.09 | 43 dB, 29.5 MHz, 72° | 49 dB, 12.5 MHz, 68° |
| tt, res_wcs | 0.411 | 0.362 | 67.0 | 299.4 / 300 | 18.09 | | |
| tt, res_bcs | 0.430 | 0.310 | 79.9 | 300.7 / 300 | 22.01 | | |

The replica holds VDD/4 within −0.9 % … +1.4 % over the corners (ss is the
+1.4 %: OTA P has its lowest gain there, 30 dB); the gates hold it within
−3.1 % … +2.6 % (level 1: −0.9 % at ff … +0.4 % at ss; levels 2 and 3 lose
up to 3.1 % at ss to the leakage of their lower off devices; the latch is
+2.6 % at ss).
The supply current is 61–89 µA (72.9 µA at tt; the earlier bias took
97–139 µA). The resistor corners move the tail current by about ±10 %
(sheet resistance) and the swing by under 0.3 %.

Benches (all in `size.py`, every corner): the operating point; start-up from
a 1 µs supply ramp (the replica output must be within 2 mV of the operating
point 1.9 µs after the ramp ends); a +5 % supply step (the replica output
must move less than 2 mV from 0.5 µs to 2 µs after it); and the loop gain
of both loops, broken at the replica gate each loop drives (MTN for loop N,
MLP for loop P) by Middlebrook's double injection (a series voltage source
and a shunt current source, two AC runs, T = (Tv·Ti − 1)/(Tv + Ti + 2),
exact for a break with loading on both sides), with the cell alone and with
5 pF on each of VN and VP; phase margin ≥ 45° required. With 5 pF the
margins are 89–92° and the unity-gain frequency 0.08–1.3 MHz: a large block
slows the bias, it does not destabilise it. `sizes.json` records the tt
values VN = 0.4199 V, VP = 0.3386 V (with the earlier 2 × 2.0 µm replica tails: 0.4146 V, 0.3385 V).

## 6. Converters (spice/mcml_conv.sp)

Both come in X1, X2 and X4 (`mcml_c2m_x1` … `mcml_m2c_x4`; the table rows
`levels.c2m.X*`, `levels.m2c.X*` are copied from these subcircuits, and
`size.py` refuses a subcircuit for a drive the process view does not list).
MOS only, whole fingers of the widths pemsyn draws. A drive Xn is the X1
circuit with every finger count times n, as the gates scale: the tail
carries n · 20 µA from VN, the c2m's MCML stage is the level-1 Xn stage, its
inverter MIN/MIP grows with the pair it drives, the m2c's comparator and
mirrors carry n times the current into n times the load and its output
inverter MI2 is sg13g2_inv_n's. `size.py` checks it: the replica-like
devices must be the level-1 sizes of their drive, every other device the X1
device times n, but for the m2c's balance device, whose finger width it
searches again at every drive (below).

| device | c2m X1 | X2 | X4 |
|---|---|---|---|
| MIN (nmos) / MIP (pmos) | 1 × 0.50 / 1 × 1.00, L 0.13 | 2 × 0.50 / 2 × 1.00 | 4 × 0.50 / 4 × 1.00 |
| MT (tail) | 4 × 1.00 / 1.00 | 8 × 1.00 / 1.00 | 16 × 1.00 / 1.00 |
| M1P, M1N | 2 × 0.70 / 0.13 | 4 × 0.70 / 0.13 | 8 × 0.70 / 0.13 |
| MLZ_P, MLZ_N | 1 × 0.50 / 0.18 | 2 × 0.50 / 0.18 | 4 × 0.50 / 0.18 |

| device | m2c X1 | X2 | X4 |
|---|---|---|---|
| MT (tail) | 4 × 1.00 / 1.00 | 8 × 1.00 / 1.00 | 16 × 1.00 / 1.00 |
| M1P, M1N | 2 × 0.40 / 0.13 | 4 × 0.40 | 8 × 0.40 |
| MPD1, MPD2 | 1 × 0.50 / 0.13 | 2 × 0.50 | 4 × 0.50 |
| MPM1, MPM2 | 1 × 1.00 / 0.13 | 2 × 1.00 | 4 × 1.00 |
| MND / MNM | 1 × 0.60 / 1 × 0.65, L 0.13 | 2 × 0.60 / 2 × 0.65 | 4 × 0.60 / 4 × 0.65 |
| MI1N / MI1P | 1 × 0.30 / 1 × 0.60, L 0.13 | 2 × 0.30 / 2 × 0.60 | 4 × 0.30 / 4 × 0.60 |
| MI2N / MI2P | 1 × 0.74 / 1 × 1.12, L 0.13 | 2 × 0.74 / 2 × 1.12 | 4 × 0.74 / 4 × 1.12 |

(nf × wf / L in µm.) The hand-written CDL of X2 and X4 is in
`spice/new_cdl/`, for the move into `cells/c2m/` and `cells/m2c/`.

**CMOS to MCML, `mcml_c2m_x*`**, pins `A Z_P Z_N VDD VSS VN VP`. The
inverter MIN/MIP makes AN; A and AN drive a level-1 stage of the drive:
tail MT (gate VN), pair M1P (gate A, drain Z_N) and M1N (gate AN, drain
Z_P), loads MLZ_P, MLZ_N (gate VP). Since the stage is the library's own,
its levels are the library's (high VDD, low VDD − ΔV) and track the bias;
its pair gates see 0 and VDD, so it switches completely. The table entry
also gives it `tail`, `pair`, `load` (the level-1 sizes of its drive). Its
off device has no leakage, so its swing is above a gate's at ss (282.3 mV,
+4.6 %: the bias adds a gate's off-device leakage to the tail). The
inverter hardly moves the duty cycle or the delay (X1: worst case over the
corners 1.8 % with MIN/MIP = 0.5/1.0 µm, 1.8 % with MIN = 2 µm, 1.1 % with
a weak MIP = 0.3 µm; X4 with an X1-size inverter: delays within 7 ps and
duty-cycle errors within 0.15 % of the 4-finger one at tt, ss, ff), so
it keeps the sg13g2-like 0.5/1.0 µm fingers and grows with its pair, which
keeps the A-to-AN skew of X1 at every drive.

**MCML to CMOS, `mcml_m2c_x*`**, pins `A_P A_N Z VDD VSS VN VP`. A
symmetrical comparator: pair M1P/M1N (0.40 µm fingers: half a level-1
input's gate width of the same drive, so any MCML output drives it) on the
tail MT (gate VN) into PMOS diodes MPD1/MPD2; MPM1 mirrors the A_P side
current up into Y, MPM2 and the NMOS mirror MND/MNM the A_N side current
down from Y, so Y swings from rail to rail; inverters MI1N/MI1P (small to
keep Y fast; 0.30 µm is the narrowest finger that holds a contact, Cnt.a +
2 · Cnt.c, and pemsyn refuses narrower ones: the first sizing had 0.20 /
0.40, which the layout could not contact) and MI2N/MI2P (the sg13g2_inv_n
devices) drive Z = A. Y is pulled up through one mirror and down through
two, so MNM sets the balance of rise and fall: `size.py all` bisects its
finger width (50 nm steps, 0.30–1.50 µm, the drive's finger count) for the
smallest worst-case duty-cycle error over the corners and fails if a
netlist differs: 0.65 µm at every drive (0.53 %, 0.54 %, 0.55 % at X1,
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
Targets: c2m swing within ±5 % of VDD/4, tail current ±10 % of n · 20 µA
(scaled with VDD), the heavy X4 gate's swing ≥ 95 % of VDD/4 once
settled, eye centre (the output half a half-period after the input edge
plus the slow-period delay) beyond 0.6 · VDD/4, the input level the
library's noise margin restores, up to ≥ 500 MHz, fan-out transition ≤
0.8 ns; m2c settled levels within 5 % of VDD of the rails, eye centre
below 10 % and above 90 % of VDD up to ≥ 1 GHz; both |duty(out) −
duty(in)| ≤ 5 % at 500 MHz. Every target is met at every drive and corner:

| drive | corner | c2m delay std r/f (ps) | c2m heavy r/f (ps) | c2m fan-out transition r/f (ps) | c2m swing (mV) | c2m DCD | c2m I static / 500 MHz (µA) | m2c delay r/f (ps) | m2c DCD | m2c I static / 500 MHz (µA) |
|---|---|---|---|---|---|---|---|---|---|---|
| X1 | tt | 159 / 141 | 358 / 333 | 427 / 414 | 302.4 | −0.88 % | 20.2 / 21.8 | 289 / 282 | −0.34 % | 41.4 / 58.4 |
| X1 | ss | 172 / 138 | 369 / 332 | 420 / 405 | 282.3 | −1.73 % | 17.8 / 19.2 | 380 / 378 | −0.08 % | 37.8 / 52.1 |
| X1 | ff | 155 / 144 | 359 / 337 | 449 / 436 | 327.5 | −0.58 % | 22.5 / 24.2 | 237 / 226 | −0.53 % | 45.0 / 65.2 |
| X1 | sf | 159 / 139 | 354 / 326 | 425 / 412 | 301.6 | −1.01 % | 20.2 / 21.7 | 282 / 279 | −0.18 % | 39.1 / 56.7 |
| X1 | fs | 158 / 144 | 362 / 339 | 430 / 418 | 302.7 | −0.77 % | 20.2 / 21.8 | 305 / 294 | −0.53 % | 44.5 / 60.8 |
| X2 | tt | 154 / 138 | 189 / 172 | 423 / 411 | 302.4 | −0.81 % | 40.4 / 42.9 | 253 / 246 | −0.34 % | 82.8 / 114.0 |
| X2 | ss | 165 / 135 | 199 / 169 | 418 / 404 | 282.4 | −1.51 % | 35.5 / 37.8 | 331 / 328 | −0.12 % | 75.6 / 101.7 |
| X2 | ff | 151 / 139 | 188 / 175 | 445 / 432 | 327.3 | −0.57 % | 44.9 / 47.8 | 208 / 199 | −0.49 % | 90.0 / 127.1 |
| X2 | sf | 153 / 135 | 188 / 168 | 422 / 409 | 301.6 | −0.92 % | 40.3 / 42.9 | 247 / 244 | −0.15 % | 78.2 / 110.3 |
| X2 | fs | 154 / 140 | 191 / 175 | 427 / 415 | 302.7 | −0.72 % | 40.3 / 42.9 | 267 / 256 | −0.54 % | 88.9 / 119.0 |
| X4 | tt | 151 / 136 | 112 / 96 | 422 / 410 | 302.4 | −0.78 % | 80.6 / 85.5 | 241 / 234 | −0.34 % | 165.6 / 225.9 |
| X4 | ss | 162 / 134 | 123 / 95 | 417 / 404 | 282.4 | −1.42 % | 71.0 / 75.2 | 315 / 312 | −0.13 % | 151.2 / 201.8 |
| X4 | ff | 148 / 137 | 110 / 99 | 443 / 431 | 327.2 | −0.57 % | 89.7 / 95.2 | 199 / 189 | −0.48 % | 180.1 / 251.8 |
| X4 | sf | 151 / 134 | 112 / 94 | 420 / 408 | 301.6 | −0.89 % | 80.5 / 85.4 | 235 / 233 | −0.14 % | 156.5 / 218.6 |
| X4 | fs | 152 / 138 | 112 / 98 | 426 / 414 | 302.8 | −0.70 % | 80.6 / 85.4 | 254 / 243 | −0.55 % | 177.9 / 236.0 |

(DCD = duty(out) − duty(in), in % of the period.) Every c2m toggles to
1.0 GHz (the eye at 1.43 GHz is below 0.6 · VDD/4: its output time
constant is that of a gate output of its drive under n times the X1 load),
every m2c to the top of the bench's list, 2 GHz. The X4 c2m drives eight
MUX2 X1 select inputs and 20 fF a line with a 0.40–0.44 ns transition at
every corner (target 0.8 ns); in the same bench an X1 c2m driving eight of
them takes 1.41–1.50 ns (tt, ss, ff; the "2.66 ns" quoted for it earlier
came from another load), so a select bus wants the X4. The heavy load
shows the same: an X4 level-3 input costs the X1 converter ~0.35 ns, the
X4 converter ~0.11 ns.
The m2c's tail current is 16.5–21.2 µA at X1, 32.9–42.3 µA at X2 and
65.9–84.7 µA at X4 (−8.6 % of the target at ss: its pair works in triode,
which lowers the tail's Vds). Static current at X1: 23–32 µA with A high
(about the tail: MPM1 pulls Y to VDD and carries nothing), 48–64 µA with A
low (the tail plus the doubled A_N-side current through MPM2 and MND); n
times that at Xn; the table gives the mean of the two.

## 7. Open items

* Mismatch: no Monte Carlo (`mos_tt_mismatch` exists in the kit). The search
  leaves minimal margin (see §3); offsets of a few mV in a pair eat directly
  into the noise margin.
* rppd corners are only run at tt for the bias cell, not combined with the
  MOS corners in the gate benches.
* The fast-corner PMOS load is 13 mV from saturation; a larger swing or a
  weaker load would cross it.
* `make -C spice all` (full re-search) with the present bias cell does not
  reproduce the table: it found level 1 unchanged (2 × 0.70), level 2
  2 × 1.00; 2 × 1.10 (now 1.70; 1.15), level 3 4 × 0.85; 4 × 1.80; 4 × 1.00
  (now 1.10; 1.90; 1.20), and for the latch it stops: its search starts from
  2 × 2.00 µm pairs, which now swing 288 mV at ss (+6.7 %, the hold pair's
  leakage adds to a larger base swing), and 4 × 2.00 also fails, so `all`
  exits without writing. (That run searched from 2.00 µm fingers; the
  search now starts from the widest finger pemsyn draws, 1.60 µm, and has
  not been run again.) The table was written with `make -C spice blocks`,
  which keeps and verifies the gate levels. Whether to re-size the gates
  (smaller level-2/3 pairs, cells to regenerate) and how the latch search
  should start is for the lead.
* The c2m's swing is +4.6 % at ss at every drive (limit +5 %): it has no
  leaking off device, and the bias adds a gate's leakage to the tail.
* The c2m fan-out bench loads the select lines with lumped wire capacitance
  (2.5 fF per input); a routed select bus has distributed RC, which only the
  post-layout characterisation of a block would show.
* The X2 and X4 converters are sized, benched and have hand-written CDL
  (`spice/new_cdl/`); their descriptions, layout, LVS and characterisation
  come with the move into `cells/c2m/` and `cells/m2c/`.
* The latch clock pair carries 98.17 % of the tail at ss X8 (limit 98 %).
* The delay bench uses one fixed load (two X1 inputs, 5 fF); no Liberty
  characterisation is done here.

## 8. Run time of the benches

`make -C spice test` verifies every level at every drive at the check
corners, the bias cell and every drive of both converters. Where the time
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
