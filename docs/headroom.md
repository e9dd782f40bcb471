# Level-3 headroom at the slow corner (1.08 V, 125 °C, mos_ss)

Question (issue 3, item 5): can three stacked pairs plus the tail keep every
device saturated with the chosen swing (VDD/4 = 270 mV here) and noise margin
(≥ 108 mV)? Numbers are from the level-3 operating point that
`spice/size.py` dumps into `reports/sizing.md` (section "Level-3 stack"),
X1 sizes of `tech/sizes.json`, inputs S1 = S0 = D3 = 1 (all at VDD),
D2 = D1 = D0 = 0 (at VDD − ΔV), so the current runs
tail XT → XS11 (S1) → XS01 (S0) → XD31 (D3) → YN.

## Answer

* **Every device saturated: no.** The on devices of the two lower pairs run
  in triode (Vds 41 mV and 32 mV against Vdsat 0.19 and 0.17 V). This is the
  library's design, not a failure: all inputs take the level-1 levels (high =
  VDD), the lower pairs act as triode switches, and the swing, noise-margin,
  gain and tail-current targets are met at ss for X1–X8 (`reports/sizing.md`,
  level 3: swing 261.8 mV ≥ 256.5 mV, NM ≥ 122.7 mV, gain ≥ 1.71, tail
  17.6 µA).
* **The devices that must be saturated are:** the tail (current source),
  Vds − Vdsat = +223 mV, and the on device of the top pair (so the output
  low level is set by the load), +122 mV. The PMOS loads are in triode as
  intended (Vds 267 mV against Vdsat 422 mV).
* **Three levels therefore fit at 1.08 V without level shifting.** No
  level-shifted input is proposed for the library; the slice must hold three
  stacked pairs plus tail and loads (level-3 X1 pairs are 4 fingers of 1.10,
  1.90 and 1.20 µm).

## Stack at ss, X1

Node voltages (V):

| node | V | what it is |
|---|---|---|
| VDD | 1.080 | |
| y | 1.074 | output high (off side) |
| yn | 0.813 | output low; VDD − yn = 267 mV |
| t3 | 0.528 | source of the top pair on the current path (D3) |
| m1 | 0.495 | source of the middle pair (S0) |
| x | 0.454 | tail drain, source of the bottom pair (S1) |
| m0, t2, t1, t0 | 0.686, 0.727, 0.716, 0.900 | nodes of the off branches |

Devices (V; Id in µA):

| device | role | Vgs | Vds | Vth | Vdsat | Vds − Vdsat | Id |
|---|---|---|---|---|---|---|---|
| XT | tail | 0.427 | 0.454 | 0.225 | 0.231 | +0.223 | 17.63 |
| XS11 | bottom pair, on | 0.626 | 0.041 | 0.513 | 0.189 | −0.147 (triode) | 17.35 |
| XS12 | bottom pair, off | 0.356 | 0.232 | 0.513 | 0.147 | | 0.28 |
| XS01 | middle pair, on | 0.585 | 0.032 | 0.509 | 0.174 | −0.142 (triode) | 17.14 |
| XS02 | middle pair, off | 0.315 | 0.231 | 0.509 | 0.147 | | 0.21 |
| XD31 | top pair, on | 0.552 | 0.285 | 0.518 | 0.163 | +0.122 | 17.06 |
| XD32 | top pair, off | 0.282 | 0.547 | 0.517 | 0.147 | | 0.09 |
| XL2 | load, low side | 0.895 | 0.267 | 0.400 | 0.422 | −0.155 (triode) | 17.06 |

The off devices of the three levels leak 0.28 + 0.21 + 0.09 µA = 3.3 % of
the tail current; this is what the swing check (≥ 95 % of VDD/4) limits. The
lower off devices leak more than the top one because their gate is only
ΔV below the on device's gate while their source is the same node; the on
device needs Vgs = 0.626 V (bottom) to pass the current at 41 mV Vds, which
leaves the off device at 0.356 V, 157 mV under its Vth. Widening the lower
pairs lowers that Vgs, which is why the search made them wider than the top
pair.

## Why a fully saturated stack does not fit (hand calculation)

Hand calculation from the measured values above, not a simulation. A stack
with every on device saturated needs each lower pair's gate shifted down so
that its drain stays above Vg − Vth:

* top pair: gate VDD = 1.080 V, Vgs 0.552 V → t3 = 0.528 V.
* middle pair saturated with Vgs ≈ 0.55 V and Vds ≥ Vdsat = 0.17 V: its
  source m1 ≤ 0.528 − 0.17 = 0.358 V, so its gate high ≤ 0.91 V, a shift of
  ≥ 0.17 V.
* bottom pair saturated with Vgs ≈ 0.55 V and Vds ≥ Vdsat = 0.19 V: its
  source x ≤ 0.358 − 0.19 = 0.168 V, a shift of ≥ 0.36 V.
* the tail then has Vds ≤ 0.168 V against Vdsat = 0.231 V: it leaves
  saturation.

So three saturated levels with this tail do not fit at 1.08 V; they would
need shifted inputs (0.17 V and 0.36 V, for example source followers, which
cost a branch current each) and a wider tail with Vdsat below 0.17 V. The
triode-switch stack above avoids both and meets the targets; its price is
delay on the lower inputs (X1 ss: S1 509 ps, S0 405 ps, D3 253 ps) and wider
lower pairs.

## Other corners

The same table for tt, sf, fs and ff is in `reports/sizing.md`. The tail
margin Vds − Vdsat is +378 mV (tt), +353 mV (sf), +405 mV (fs), +533 mV (ff);
the top on device +101 to +155 mV; the lower on devices are in triode at
every corner (Vds 28–38 mV).
