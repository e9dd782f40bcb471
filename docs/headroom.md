# Level-3 headroom at the slow corner (1.08 V, 125 °C, mos_ss)

Question (issue 3, item 5): can three stacked pairs plus the tail keep every
device where it must be with the chosen swing and noise margin? Numbers are
from the level-3 operating point that `spice/size.py` dumps into
`reports/sizing.md` (section "Level-3 stack"), X1 sizes of
`tech/sizes.json` (swing VDD/6 = 180 mV here, loads with their gates at
VSS, docs/electrical.md), inputs S1 = S0 = D3 = 1 (all at VDD), D2 = D1 =
D0 = 0 (at VDD − ΔV), so the current runs tail XT → XS11 (S1) → XS01 (S0) →
XD31 (D3) → YN.

## Answer

* **Headroom: yes.** The tail is saturated (Vds − Vdsat = +173 mV) and so
  is the on device of the top pair (+207 mV), so the output low level is
  set by the load. The on devices of the two lower pairs run in triode (Vds
  54 mV and 67 mV), as designed: all inputs take the level-1 levels and the
  lower pairs are triode switches. Three levels fit at 1.08 V without level
  shifting.
* **Complete switching: no.** The off devices of the lower pairs sit
  ΔV = 180 mV under their on partners, whose Vgs must be high (they pass the
  current at 54–67 mV Vds): XS12 is at Vgs 0.492 V against Vth 0.516 V and
  carries 1.73 µA, XS02 0.79 µA, XD32 0.37 µA, together 20 % of the
  14.55 µA tail. The level-3 swing at ss is 80 % of VDD/6 (the first
  design, at VDD/4, leaked 3.3 %). The swing is capped at VDD/6 by the
  load-linearity target of issue 10 (docs/electrical.md §2); this gap is in
  `reports/unmet.md`.
* **The loads** are in deep triode (Vsd 39 and 183 mV against Vdsat
  0.57 V), which is what keeps their resistance at the low level within
  1.5× of that at the high level.

## Stack at ss, X1

Node voltages (V):

| node | V | what it is |
|---|---|---|
| VDD | 1.080 | |
| y | 1.041 | output high (off side; its load carries the leakage) |
| yn | 0.897 | output low |
| t3 | 0.529 | source of the top pair on the current path (D3) |
| m1 | 0.462 | source of the middle pair (S0) |
| x | 0.408 | tail drain, source of the bottom pair (S1) |
| m0, t2, t1, t0 | 0.570, 0.655, 0.626, 0.754 | nodes of the off branches |

Devices (V; Id in µA):

| device | role | Vgs | Vds | Vth | Vdsat | Vds − Vdsat | Id |
|---|---|---|---|---|---|---|---|
| XT | tail | 0.485 | 0.408 | 0.274 | 0.235 | +0.173 | 14.55 |
| XS11 | bottom pair, on | 0.672 | 0.054 | 0.516 | 0.208 | −0.154 (triode) | 12.82 |
| XS12 | bottom pair, off | 0.492 | 0.162 | 0.516 | 0.153 | | 1.73 |
| XS01 | middle pair, on | 0.618 | 0.067 | 0.521 | 0.183 | −0.116 (triode) | 12.03 |
| XS02 | middle pair, off | 0.438 | 0.192 | 0.521 | 0.149 | | 0.79 |
| XD31 | top pair, on | 0.551 | 0.368 | 0.527 | 0.161 | +0.207 | 11.66 |
| XD32 | top pair, off | 0.371 | 0.512 | 0.526 | 0.147 | | 0.37 |
| XL1 | load, high side | 1.080 | 0.039 | 0.361 | 0.572 | −0.533 (triode) | 2.86 |
| XL2 | load, low side | 1.080 | 0.183 | 0.361 | 0.572 | −0.389 (triode) | 11.69 |

Level shifting the lower inputs (source followers in every gate) would let
the lower pairs switch completely, at the cost of a follower current per
input; stacks of two (MUX4, AND3, OR3, AO21 built from 2-level gates) are
the other way out (docs/electrical.md §7).
