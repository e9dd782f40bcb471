# PEMSYN electrical design (IHP SG13G2, 1.2 V)

This fixes the library's electrical targets and explains where every device
size comes from. The sizes themselves are found by simulation
(`spice/size.py`, kit models `cornerMOSlv.lib`, devices `sg13_lv_nmos` and
`sg13_lv_pmos`) and land in `tech/sizes.json`; every measured number quoted
below is from `reports/sizing.md`, which the same run writes. Run
`make -C spice all` to size and report (10–12 minutes with two jobs on a shared machine),
`make -C spice test` to re-verify the table at tt and ss (83–130 s with two jobs),
`make -C spice check-bad` for the bad-input tests.

Corners: tt 25 °C, sf and fs 25 °C, all at 1.20 V; slow = `mos_ss`, 1.08 V,
125 °C; fast = `mos_ff`, 1.32 V, −40 °C. Resistors use `res_typ` at every
corner; the bias cell is also run with `res_wcs` and `res_bcs` at tt.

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
  `reports/sizing.md`); at ss the top on device XD31 has Vds − Vdsat = +127 mV.
* Upper limit, PMOS load in triode: the load drops ΔV at
  |Vgs| = VDD − VP. Measured (level 3, load XL2): tt |Vgs| 0.862 V,
  |Vth| 0.41 V, Vds 0.300 V against Vdsat 0.378 V; ss 0.262 V against 0.423 V;
  ff 0.331 V against 0.346 V. The load is in triode at every corner, at ff only
  just (15 mV). A larger ΔV would push the fast-corner load into saturation
  (output resistance no longer ≈ ΔV/I, and a 003 §5.4 note: "the PMOS loads
  must operate in the linear region").
* Lower limit, complete switching: the off device of a pair sits ΔV below the
  on device's Vgs, so its share of the tail current falls by one decade per
  subthreshold slope (≈ 100 mV/decade at 125 °C). With ΔV = 270 mV at ss the
  off devices of a level-3 stack carry 0.27, 0.20 and 0.09 µA of 17.5 µA
  (≈ 3 %), and the swing is 256.6 mV = 95.0 % of VDD/4 (the Carleton 95 %
  voltage swing ratio, 003 §2.5.5). The condition ΔV ≥ VDD − Vx − Vt for the
  off device (003 §5.1.1, eq. 5.1.2) is what the swept transfer curve checks.

ΔV = VDD/4 sits between these limits at every corner. It is a ratio of VDD
because the bias cell derives it from a divider of equal poly resistors, which
is process- and temperature-independent; the slow corner loses swing
(270 mV) together with supply, the fast corner gains both.

**Tail current and delay.** The delay is ≈ 0.69 · C · ΔV / I (000 §3.1,
τ = V_SWING/I_bias·(Ci + CL); 003 §2.5.1). With I = 20 µA and ΔV = 300 mV,
the measured level-1 X1 delay at tt, 124 ps (load: two X1 level-1 inputs plus
5 fF per output line), corresponds to C = t·I/(0.69·ΔV) = 12 fF per output.
X2/X4/X8 double the current and every device each step, so the gate's own
capacitance grows with I while the fixed load does not: 124 → 72 → 47 → 35 ps
(tt). X1 power is 24 µW at 1.2 V (20 µA); the load resistance is
ΔV/I = 15 kΩ. 20 µA is the seed library's bias current (000, Table 3.1); at
1.2 V it gives level-1 delays near 125 ps with the small devices found below.
Over the corners the measured X1 tail current is 17.4 µA (ss, −3.3 % of
18 µA) to 22.3 µA (ff, +1.1 % of 22 µA).

**Headroom of the tail.** Tail: 2 fingers × 2.0 µm, L = 1.0 µm (X1 W/L = 4),
VN 0.39–0.44 V, Vdsat 0.15–0.23 V. L is long for matching and for a Vds
dependence the replica can correct; the replica in the bias cell runs its tail
at the drain voltage it has in a level-1 gate (see §5), so the remaining
error is the difference between levels: level 1 to level 3 is within 0.6 %
at every corner. In the deepest stack (level 3, ss) the tail has
Vds = 0.455 V against Vdsat = 0.231 V.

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
The cost is delay on the lower inputs: at tt X1, level 2 S 227 ps against
A 146 ps; level 3 S1 465 ps, S0 363 ps, D3 231 ps. Timing views must keep
per-pin delays; put critical signals on top inputs. `docs/headroom.md`
shows every node of the level-3 stack.

**PMOS loads.** One load size for every level: 1 finger × 0.5 µm,
L = 0.18 µm, X-drive = X fingers. VP is set by the bias cell so that
load × tail current = ΔV; it ranges 0.18 V (ss) to 0.51 V (ff), 0.34 V at tt.
The L and W were chosen so that VP stays well inside the bias amplifier's
output range at every corner and the load is in triode (above).

## 3. Sizes (found by simulation)

`spice/size.py all` searches, per level, the smallest pair finger width (step
0.05 µm, 0.30–2.00 µm, 2 fingers at X1, 4 if 2 × 2.00 µm does not pass) that
meets every DC target above at all five corners at X1 and X8, shrinking one
pair at a time from the top of the stack down while the whole gate keeps
passing. Then it verifies every drive at every corner, including the delay
bench; if a level misses there, it widens its pairs by one step and verifies
again (the latch needed one step). X2/X4/X8 multiply every finger count of X1
by 2/4/8 at the same finger width, so VN and VP are the same at every drive.

| level | tail | pairs, bottom (next to tail) → top | load |
|---|---|---|---|
| 1 (buffer) | 2 × 2.00 / 1.00 | 2 × 0.70 / 0.13 | 1 × 0.50 / 0.18 |
| 2 (mux2) | 2 × 2.00 / 1.00 | 2 × 1.70 / 0.13; 2 × 1.15 / 0.13 | 1 × 0.50 / 0.18 |
| 3 (mux4) | 2 × 2.00 / 1.00 | 4 × 1.10 / 0.13; 4 × 1.90 / 0.13; 4 × 1.20 / 0.13 | 1 × 0.50 / 0.18 |
| latch | 2 × 2.00 / 1.00 | clock 2 × 1.40 / 0.13; data 2 × 1.25 / 0.13; hold 2 × 1.40 / 0.13 | 1 × 0.50 / 0.18 |

(nf × wf / L in µm, X1.) Every finger is ≤ 2.0 µm; the search minimises
width, so every size meets its binding target with little margin (for
example level-1 NM at ss is 108.2 mV against 108.0 mV; level-2/3 swing at ss
is 256.6 mV against 256.5 mV). Mismatch is not simulated (see open items).

Measured ranges over all four drives and five corners (`reports/sizing.md`):
level 1 swing 265.7–324.6 mV, NM 108.2–132.5 mV, gain 1.32–1.46; level 2
NM ≥ 108.9 mV, gain ≥ 1.48; level 3 NM ≥ 120.3 mV, gain ≥ 1.69.

## 4. Latch

Template: clock pair (bottom) steers the tail either to the data pair (CK
high, transparent) or to the cross-coupled hold pair (CK low). A latch that
loses its state at low tail current is the known failure; the checks are the
clock pair's share of the tail current in both states (≥ 98 %, measured
0.982–0.999, lowest at ss) and the held output: at ss X1 Q dips to 242 mV
when D moves during hold (limit 162 mV) and returns to ≥ 95 % of VDD/4. The
first search result (clock pair 1.35 µm) held 255.7 mV at ss X8 in the delay
bench, 0.8 mV short, so the verification widened the latch pairs by one step.

## 5. Bias cell `mcml_bias` (spice/mcml_bias.sp)

Pins `VDD VSS VN VP`, no enable. One cell drives the shared VN and VP tracks.

* Divider of four equal rppd units (0.5 × 29.25 µm, 15 kΩ each) from VDD:
  t75 = 0.75 · VDD, the output-low reference. Swing = VDD − t75 = VDD/4,
  a resistor ratio.
* Loop N: a half-gate replica whose load is one more equal unit R0: R0 from
  VDD to node na, the level-1 X1 pair device with its gate at VDD, the X1
  tail with its gate at VN. OTA N drives VN until na = t75, so the replica
  tail carries (VDD/4)/R0 = 20 µA at 1.2 V at the drain voltage it has in a
  gate. (A diode-connected tail was tried first: its Vds = VN ≈ 0.4 V is far
  from a gate's 0.5–0.7 V and the gates ran 14–18 % high at ff for tail
  L = 0.5–2 µm.)
* Loop P: the same half gate with the X1 PMOS load; OTA P drives VP until its
  output nb = t75, so load × current = VDD/4.
* OTAs: symmetrical OTAs with NMOS inputs (inputs near 0.75 · VDD), output
  swing close to the rails (VP goes down to 0.18 V at ss); tail bias from four
  more rppd units into a diode, about (VDD − Vgs)/60 kΩ. Each output has a
  15 × 15 µm MOS capacitor as dominant pole. A one-off ngspice AC run with the
  loop broken at each OTA output (not part of the Makefile benches) gave loop
  gain 27–45 dB, unity gain 6–34 MHz and phase margin 53–84° over the five
  corners; the benches check start-up and the response to a supply step.

Device list (for layout; sizes W/L in µm, one finger unless noted):

| devices | type | W / L | role |
|---|---|---|---|
| XRD1–XRD4 | rppd | 0.5 / 29.25 | reference divider (t75) |
| XRB1–XRB4 | rppd | 0.5 / 29.25 | OTA bias resistor |
| XR0 | rppd | 0.5 / 29.25 | loop-N replica load |
| XMB0 | sg13_lv_nmos | 1 / 1 | OTA bias diode |
| XSA, XSB | sg13_lv_nmos | level-1 X1 pair (2 × 0.70 / 0.13) | replica switches |
| XTA, XTB | sg13_lv_nmos | X1 tail (2 × 2.00 / 1.00) | replica tails |
| XLB | sg13_lv_pmos | X1 load (1 × 0.50 / 0.18) | replica load |
| XNT, XPT | sg13_lv_nmos | 1 / 1 | OTA tails |
| XNA, XNB, XPA, XPB | sg13_lv_nmos | 4 / 1 | OTA input pairs |
| XNC–XNF, XPC–XPF | sg13_lv_pmos | 8 / 1 | OTA PMOS mirrors |
| XNG, XNH, XPG, XPH | sg13_lv_nmos | 4 / 2 | OTA NMOS mirrors |
| XCN | sg13_lv_nmos | 15 / 15 | VN compensation (gate VN, rest VSS) |
| XCP | sg13_lv_pmos | 15 / 15 | VP compensation (gate VP, rest VDD) |

The replica devices must be the level-1 X1 sizes of `tech/sizes.json`;
`size.py` passes them as parameters and fails if the subcircuit defaults
differ.

Measured (`reports/sizing.md`, bias table):

| corner | VN (V) | VP (V) | I(VDD) (µA) | replica swing (mV) / VDD/4 | replica tail (µA) |
|---|---|---|---|---|---|
| tt | 0.415 | 0.338 | 117.3 | 300.2 / 300 | 19.87 |
| sf | 0.440 | 0.374 | 115.0 | 299.6 / 300 | 19.85 |
| fs | 0.390 | 0.305 | 119.5 | 300.7 / 300 | 19.88 |
| ss | 0.427 | 0.184 | 96.8 | 276.6 / 270 | 17.41 |
| ff | 0.389 | 0.511 | 139.0 | 325.4 / 330 | 22.11 |
| tt, res_wcs | 0.405 | 0.362 | 107.7 | 299.3 / 300 | 18.08 |
| tt, res_bcs | 0.425 | 0.309 | 128.9 | 301.3 / 300 | 22.04 |

The replica swing holds VDD/4 within −1.4 % … +2.4 % over the corners (ss is
the +2.4 %: OTA P has its lowest gain there). The gates themselves hold it
within −5 % … +0.2 %. The resistor corners move the tail current by about
±10 % (sheet resistance) and the swing by under 0.5 %. The cell starts up
from a 1 µs supply ramp and settles after a +5 % supply step at every corner
(`size.py` checks both). `sizes.json` records the tt values VN = 0.4146 V,
VP = 0.3376 V.

## 6. Open items

* Mismatch: no Monte Carlo (`mos_tt_mismatch` exists in the kit). The search
  leaves minimal margin (see §3); offsets of a few mV in a pair eat directly
  into the noise margin.
* rppd corners are only run at tt for the bias cell, not combined with the
  MOS corners in the gate benches.
* The fast-corner PMOS load is 15 mV from saturation; a larger swing or a
  weaker load would cross it.
* The delay bench uses one fixed load (two X1 inputs, 5 fF); no Liberty
  characterisation is done here.
