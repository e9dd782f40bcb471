# Upset tolerance: critical charge by simulation

Written by `make upset` (`char/upset.py report`) from `char/data/upset.json`; do not edit. The bench is described below; `docs/characterization.md` tells how CI runs it.

## Verdict

| figure | met | measured |
|---|---|---|
| mcml_dff_x4 at least as hard as the kit latch, tt | yes | 43.9 fC against 10.1 fC |
| mcml_dff_x4 at least as hard as the kit latch, ss | yes | 37.9 fC against 8.28 fC |
| dff critical charge rising with drive, tt | yes | 12 < 23.4 < 43.9 < 86.9 fC |
| dff critical charge rising with drive, ss | yes | 10.4 < 20.2 < 37.9 < 74.6 fC |
| dlat critical charge rising with drive, tt | yes | 11.6 < 21.8 < 42.5 < 84.1 fC |
| dlat critical charge rising with drive, ss | yes | 10 < 18.9 < 36.9 < 72.3 fC |

Consistency checks: 347 strikes with a critical charge, each with twice the charge flipping and half of it holding; **1 failures** (listed at the end).

## Method

* **Cells.** Every latch and flip-flop at every drive, on the netlist Magic extracts from its GDS (devices and every coupling capacitance, `char/extract.tcl`), and the kit latch `sg13g2_dlhq_1` extracted by the same flow from the kit's GDS. Corners: tt (`mos_tt`, 25 C, VDD 1.20 V, swing 0.300 V), ss (`mos_ss`, 125 C, VDD 1.08 V, swing 0.270 V); the MCML bias Vn, Vp is the operating point of `mcml_bias` at each corner, as in the characterization.
* **Nodes.** Every node that can hold or disturb state: both rails of each storage pair (the cell view's `storage`), and every net only device diffusions touch (the sources of the data and hold pairs and the tail node; in the kit latch the series nodes of its clocked stacks). Our nets are named by matching the extracted netlist to the cell's CDL (ports anchor the match), which finds the unlabelled M rails of the flip-flop. The kit latch's storage nodes are named in `char/upset_nodes.py` (`KIT_LATCHES`) with how they were identified; its clock and data inverters are not struck, since the MCML cells take clock and data as inputs.
* **Polarity.** An n+ diffusion (NMOS drain or source) collects electrons: the current leaves the node into the substrate. A p+ diffusion (PMOS) collects holes: the current enters the node from the well. Which diffusions touch a net is read from the extracted devices; where both do (the storage rails: pair and hold drains, load drains) both are struck and reported.
* **Pulse.** i(t) = A (exp(-t/5 ps) - exp(-t/50 ps)), a piecewise-linear source whose samples integrate to exactly the charge. The 5 ps rise is the prompt drift collection in the depletion field of a junction, a few picoseconds in a bulk process of this node; the 50 ps fall is the slower diffusion collection of the carriers generated below it, tens of picoseconds. Both are shorter than the time the storage nodes take to respond (an X1 rail: about 15 kOhm x 10 fF = 150 ps), so the critical charge is mostly the charge the node and its pair can absorb; how much it moves with the fall time is measured below (20, 200 ps).
* **State.** Data held at the value to store, the clock low for a phase and high for a phase (every latch of the cell transparent once), then at the level under which the struck node's pair holds (from the clock device under its hold pair: the flip-flop's master holds while the clock is high, its slave and the latch while it is low); one phase later the data input flips, one phase after that the strike. So a flip is a real upset: the state the strike leaves is the one the data input asks for. The phase starts at 1 ns and doubles until a run without a strike holds the state settled (output and storage pair past half the level, moving less than 2 % of it over the last fifth of a phase, and within that of the level held after 8 ns phases), so the strike meets the state a latch holds for long; the level is the stated swing of the corner (VDD / 2 for the kit latch's CMOS output). Each output rail carries 1 fF, the lightest table load (an MCML latch's storage node is its output, so this is its weakest case).
* **Reading.** The output one phase after the strike (the interval doubled, up to eight phases, while it still moves), read as 1 or 0 past half the level.
* **Critical charge.** The charge climbs a ladder of octaves from 0.781 fC to 200 fC until the state flips; a node that holds at every rung is reported as not upset up to 200 fC (mostly an n+ strike on a rail already low, a p+ strike on one already high). The ladder starts low because a cell can hold under a large charge and flip under a smaller one (a first version of this bench, which started at the top and halved, reported such nodes as never upset). Between the last rung that held and the first that flipped a geometric bisection narrows the interval to 1 %; the critical charge is the smallest charge seen to flip. **Check:** twice it must flip and half of it must hold (both simulated), and no charge that flips may lie below one that holds; a failed check is a failure of the cell's entry.

## Minimum critical charge per cell

The weakest strike of each cell (node, diffusion, stored Q) at each corner, beside its tail current and area.

| cell | tail current (uA) | area (um2) | Qcrit min, tt | Qcrit min, ss |
|---|---|---|---|---|
| mcml_dff_x1 | 24 | 283.0 | 12 fC (Q_P n+, Q=1) | 10.4 fC (Q_P n+, Q=1) |
| mcml_dff_x2 | 48 | 533.4 | 23.4 fC (Q_P n+, Q=1) | 20.2 fC (Q_P n+, Q=1) |
| mcml_dff_x4 | 96 | 1023.3 | 43.9 fC (Q_P n+, Q=1) | 37.9 fC (Q_P n+, Q=1) |
| mcml_dff_x8 | 192 | 1992.2 | 86.9 fC (Q_P n+, Q=1) | 74.6 fC (Q_P n+, Q=1) |
| mcml_dlat_x1 | 24 | 152.4 | 11.6 fC (Q_N n+, Q=0) | 10 fC (Q_N n+, Q=0) |
| mcml_dlat_x2 | 48 | 283.0 | 21.8 fC (Q_N n+, Q=0) | 18.9 fC (Q_N n+, Q=0) |
| mcml_dlat_x4 | 96 | 522.5 | 42.5 fC (Q_N n+, Q=0) | 36.9 fC (Q_N n+, Q=0) |
| mcml_dlat_x8 | 192 | 1023.3 | 84.1 fC (Q_N n+, Q=0) | 72.3 fC (Q_N n+, Q=0) |
| sg13g2_dlhq_1 (kit) | – | – | 10.1 fC (a_626_193# n+, Q=1) | 8.28 fC (a_626_193# n+, Q=1) |

## Every node

Critical charge in fC; – where the state holds up to 200 fC.

**dff, tt**

| node | role | diffusion | X1 Q=0 | X1 Q=1 | X2 Q=0 | X2 Q=1 | X4 Q=0 | X4 Q=1 | X8 Q=0 | X8 Q=1 |
|---|---|---|---|---|---|---|---|---|---|---|
| M_P | storage of M | n+ | 47.1 | 15.2 | 90.7 | 29.7 | 177 | 57.6 | – | 114 |
| M_P | storage of M | p+ | 17.2 | – | 33.3 | – | 64.1 | – | 126 | – |
| M_N | storage of M | n+ | 15.1 | 44.9 | 28.5 | 85.9 | 57.9 | 173 | 113 | – |
| M_N | storage of M | p+ | – | 16 | – | 30.9 | – | 62.1 | – | 124 |
| Q_P | storage of Q | n+ | 42.5 | 12 | 81 | 23.4 | 152 | 43.9 | – | 86.9 |
| Q_P | storage of Q | p+ | 13.3 | – | 25.8 | – | 49.2 | – | 98.4 | – |
| Q_N | storage of Q | n+ | 12.2 | 43.2 | 23.8 | 82.7 | 46.1 | 161 | 89.3 | – |
| Q_N | storage of Q | p+ | – | 13.9 | – | 27 | – | 53.4 | – | 101 |
| XB | data source of Q | n+ | 13.7 | 13.6 | 26.5 | 26.1 | 51.7 | 47.6 | 101 | 94.7 |
| HB | hold source of Q | n+ | 41.6 | 42 | 79.2 | 80.1 | 148 | 155 | – | – |
| T1 | tail of M | n+ | 43.7 | 43 | 83.6 | 82.3 | 166 | 165 | – | – |
| HA | hold source of M | n+ | 45.6 | 43.7 | 87.8 | 83.6 | 171 | 168 | – | – |
| XA | data source of M | n+ | 16.1 | 15.9 | 30.1 | 31.7 | 61.4 | 61.1 | 120 | 122 |
| T2 | tail of Q | n+ | 40.3 | 40 | 76.7 | 76.3 | 144 | 141 | – | – |

**dff, ss**

| node | role | diffusion | X1 Q=0 | X1 Q=1 | X2 Q=0 | X2 Q=1 | X4 Q=0 | X4 Q=1 | X8 Q=0 | X8 Q=1 |
|---|---|---|---|---|---|---|---|---|---|---|
| M_P | storage of M | n+ | 41.8 | 13.1 | 80.1 | 26 | 157 | 50 | – | 101 |
| M_P | storage of M | p+ | 14.5 | – | 28.3 | – | 54.2 | – | 108 | – |
| M_N | storage of M | n+ | 13.1 | 39.8 | 24.9 | 75.5 | 50 | 152 | 98.9 | – |
| M_N | storage of M | p+ | – | 13.6 | – | 26.5 | – | 53.1 | – | 106 |
| Q_P | storage of Q | n+ | 36.7 | 10.4 | 72.7 | 20.2 | 135 | 37.9 | – | 74.6 |
| Q_P | storage of Q | p+ | 11.4 | – | 21.5 | – | 40.7 | – | 81.4 | – |
| Q_N | storage of Q | n+ | 10.9 | 39.2 | 20.4 | 74.6 | 39.4 | 145 | 76.7 | – |
| Q_N | storage of Q | p+ | – | 11.6 | – | 22.4 | – | 44.1 | – | 83.6 |
| XB | data source of Q | n+ | 20.2 | 11.9 | 23 | 22.8 | 44.6 | 41.6 | 86.9 | 82.7 |
| HB | hold source of Q | n+ | 36.9 | 38.8 | 72.3 | 73.8 | 134 | 142 | – | – |
| T1 | tail of M | n+ | 39.6 | 39.2 | 74.6 | 74.6 | 151 | 148 | – | – |
| HA | hold source of M | n+ | 41.8 | 39.8 | 79.2 | FAIL | 155 | 151 | – | – |
| XA | data source of M | n+ | 14.3 | 14.1 | 26.5 | 28 | 53.9 | 53.6 | 106 | 108 |
| T2 | tail of Q | n+ | 36.7 | 36.3 | 69.6 | 69.2 | 130 | 125 | – | – |

**dlat, tt**

| node | role | diffusion | X1 Q=0 | X1 Q=1 | X2 Q=0 | X2 Q=1 | X4 Q=0 | X4 Q=1 | X8 Q=0 | X8 Q=1 |
|---|---|---|---|---|---|---|---|---|---|---|
| Q_P | storage of Q | n+ | 37.1 | 11.7 | 68.1 | 22.2 | 133 | 43 | – | 85 |
| Q_P | storage of Q | p+ | 13.2 | – | 25 | – | 48.7 | – | 95.8 | – |
| Q_N | storage of Q | n+ | 11.6 | 36.3 | 21.8 | 66.3 | 42.5 | 129 | 84.1 | – |
| Q_N | storage of Q | p+ | – | 12.8 | – | 24.2 | – | 47.1 | – | 93.7 |
| T | tail of Q | n+ | 35 | 34.8 | 63.8 | 63.1 | 124 | 122 | – | – |
| X1 | data source of Q | n+ | 12.6 | 12.9 | 23.9 | 24.2 | 46.9 | 46.6 | 91.7 | 92.7 |
| X0 | hold source of Q | n+ | 35.9 | 35.5 | 65.5 | 64.5 | 128 | 125 | – | – |

**dlat, ss**

| node | role | diffusion | X1 Q=0 | X1 Q=1 | X2 Q=0 | X2 Q=1 | X4 Q=0 | X4 Q=1 | X8 Q=0 | X8 Q=1 |
|---|---|---|---|---|---|---|---|---|---|---|
| Q_P | storage of Q | n+ | 32.4 | 10.1 | 59.8 | 19.1 | 116 | 36.9 | – | 73 |
| Q_P | storage of Q | p+ | 11.1 | – | 20.9 | – | 40.7 | – | 80.1 | – |
| Q_N | storage of Q | n+ | 10 | 31.7 | 18.9 | 58.2 | 36.9 | 113 | 72.3 | – |
| Q_N | storage of Q | p+ | – | 10.8 | – | 20.2 | – | 39.4 | – | 78 |
| T | tail of Q | n+ | 31.4 | 31.2 | 57.6 | 56.9 | 111 | 110 | – | – |
| X1 | data source of Q | n+ | 10.9 | 11.2 | 21 | 21.1 | 40.9 | 40.5 | 80.1 | 80.5 |
| X0 | hold source of Q | n+ | 32.4 | 31.7 | 59.1 | 57.9 | 114 | 112 | – | – |

**sg13g2_dlhq_1 (kit)**

| node | role | diffusion | tt Q=0 | tt Q=1 | ss Q=0 | ss Q=1 |
|---|---|---|---|---|---|---|
| `a_626_193#` | storage | n+ | – | 10.1 | – | 8.28 |
| `a_626_193#` | storage | p+ | 14.2 | – | 10.8 | – |
| `a_423_370#` | storage | n+ | 41.6 | – | 34.8 | – |
| `a_423_370#` | storage | p+ | – | 40.5 | – | 29.7 |
| `a_257_436#` | stack | p+ | 107 | – | 164 | – |
| `a_279_129#` | stack | n+ | – | 87.3 | – | 108 |
| `a_449_436#` | stack | p+ | 14.7 | – | 11.3 | – |
| `a_552_193#` | stack | n+ | – | 10.2 | – | 8.33 |

## Against tail current and drive

Drive scales the tail current and every device together; the sweep holds the devices of `mcml_dff_x4` and sets its tail current by the bias alone, as the bias cell would for another reference current: Vn for the current (from a DC sweep of the cell's supply current against Vn), Vp for the stated swing at that current (by bisection on the level the cell holds), so that only the current changes. Tail current of one stage; the held swing is the smallest output level the point's runs held before their strike.

| corner | point | Vn (V) | Vp (V) | tail current (uA) | held swing (V) | Qcrit min (fC) |
|---|---|---|---|---|---|---|
| tt | mcml_dff_x4 at 0.5 x | 0.4311 | 0.3424 | 48 | 0.301 | 44.6 |
| tt | mcml_dff_x4 at 1 x | 0.5053 | 0.0000 | 96 | 0.311 | 43.9 |
| ss | mcml_dff_x4 at 0.5 x | 0.3985 | 0.2832 | 48 | 0.270 | 38.8 |
| ss | mcml_dff_x4 at 1 x | 0.4775 | 0.0000 | 96 | 0.272 | 37.9 |
| tt | mcml_dff_x4 at 1.5 x | – | – | – | – | not reachable: no Vp in 0-0.6 V holds the swing 0.300 V at 1.5 x the tail current (Vn 0.5635 V) |
| ss | mcml_dff_x4 at 1.5 x | – | – | – | – | not reachable: no Vp in 0-0.54 V holds the swing 0.270 V at 1.5 x the tail current (Vn 0.5434 V) |

Qcrit grows as (tail current)^a, least squares on log-log:

| corner | a over the drives (dff) | a over the tail sweep (mcml_dff_x4) |
|---|---|---|
| tt | 0.95 | -0.02 |
| ss | 0.94 | -0.03 |

At tt, with its devices and its swing held, the critical charge of mcml_dff_x4 falls with the tail current (44.6 -> 43.9 fC from 48 to 96 uA).

At ss, with its devices and its swing held, the critical charge of mcml_dff_x4 falls with the tail current (38.8 -> 37.9 fC from 48 to 96 uA).

Plots (not committed): `build/upset/qcrit_<corner>.png`, critical charge against tail current of one stage, log-log, each family's drives and the sweep, the kit latch as a line.

## Storage-node spacing and capacitance

Spacing between the complementary rails of each storage pair over every shape of both nets (`scripts/storage_spacing.py`: each metal on its own, Metal2 and Metal3 together in the plane), the extracted capacitance between the rails and from each rail to every other net, and the smallest critical charge of the pair's nodes.

| cell | pair | closest (um) | on | rule (um) | C between rails (fF) | C of each rail (fF) | Qcrit min, tt | Qcrit min, ss |
|---|---|---|---|---|---|---|---|---|
| mcml_dff_x1 | M_P/M_N | 0.420 | Metal1 | 0.42 | 0.786 | 18.47 / 14.21 | 15.1 | 13.1 |
| mcml_dff_x1 | Q_P/Q_N | 0.420 | Metal1 | 0.42 | 0.902 | 11.53 / 13.90 | 12 | 10.4 |
| mcml_dff_x2 | M_P/M_N | 0.420 | Metal1 | 0.42 | 1.310 | 34.75 / 23.27 | 28.5 | 24.9 |
| mcml_dff_x2 | Q_P/Q_N | 0.420 | Metal1 | 0.42 | 2.005 | 21.60 / 26.09 | 23.4 | 20.2 |
| mcml_dff_x4 | M_P/M_N | 0.420 | Metal1 | 0.42 | 2.281 | 59.74 / 49.73 | 57.6 | 50 |
| mcml_dff_x4 | Q_P/Q_N | 0.420 | Metal1 | 0.42 | 3.401 | 33.52 / 51.54 | 43.9 | 37.9 |
| mcml_dff_x8 | M_P/M_N | 0.420 | Metal1 | 0.42 | 4.382 | 111.06 / 96.30 | 113 | 98.9 |
| mcml_dff_x8 | Q_P/Q_N | 0.420 | Metal1 | 0.42 | 6.380 | 73.42 / 86.15 | 86.9 | 74.6 |
| mcml_dlat_x1 | Q_P/Q_N | 0.420 | Metal1 | 0.42 | 1.060 | 11.88 / 10.37 | 11.6 | 10 |
| mcml_dlat_x2 | Q_P/Q_N | 0.420 | Metal1 | 0.42 | 1.904 | 20.64 / 16.75 | 21.8 | 18.9 |
| mcml_dlat_x4 | Q_P/Q_N | 0.420 | Metal1 | 0.42 | 2.972 | 39.82 / 31.83 | 42.5 | 36.9 |
| mcml_dlat_x8 | Q_P/Q_N | 0.420 | Metal1 | 0.42 | 6.503 | 73.31 / 60.94 | 84.1 | 72.3 |

**Does spacing or node capacitance raise the critical charge?** The weakest strike of each studied cell again, on its extracted netlist with a capacitor added (not drawn: the layout is unchanged): to ground on each rail of the struck pair (node capacitance, as a storage-node capacitor or a wider hold pair would add), or between the two rails (what moving the rails closer adds; spacing them further removes some of the extracted capacitance between them, tabulated above); and with other fall times of the pulse. A strike on one rail must move the difference between the rails, and capacitance between them counts twice in that (the rails move apart), capacitance to ground once. `docs/slice.md` gives the spacing rule and the layout before the storage pins moved apart.

| cell | corner | weakest strike | reference (fC) | added | Qcrit (fC) | change |
|---|---|---|---|---|---|---|
| mcml_dff_x4 | ss | Q_P n+ Q=1 | 37.9 | 0.5 fF between the rails | 38.1 | +0.5 % |
| mcml_dff_x4 | ss | Q_P n+ Q=1 | 37.9 | 1 fF between the rails | 38.6 | +1.6 % |
| mcml_dff_x4 | ss | Q_P n+ Q=1 | 37.9 | 2 fF between the rails | 39 | +2.7 % |
| mcml_dff_x4 | ss | Q_P n+ Q=1 | 37.9 | 2 fF to ground, each rail | 38.6 | +1.6 % |
| mcml_dff_x4 | ss | Q_P n+ Q=1 | 37.9 | 5 fF to ground, each rail | 39.2 | +3.3 % |
| mcml_dff_x4 | ss | Q_P n+ Q=1 | 37.9 | 10 fF to ground, each rail | 40.7 | +7.3 % |
| mcml_dff_x4 | ss | Q_P n+ Q=1 | 37.9 | 20 ps fall time | 38.6 | +1.6 % |
| mcml_dff_x4 | ss | Q_P n+ Q=1 | 37.9 | 200 ps fall time | 39.8 | +5.0 % |
| mcml_dff_x4 | tt | Q_P n+ Q=1 | 43.9 | 0.5 fF between the rails | 44.1 | +0.5 % |
| mcml_dff_x4 | tt | Q_P n+ Q=1 | 43.9 | 1 fF between the rails | 44.6 | +1.6 % |
| mcml_dff_x4 | tt | Q_P n+ Q=1 | 43.9 | 2 fF between the rails | 45.1 | +2.7 % |
| mcml_dff_x4 | tt | Q_P n+ Q=1 | 43.9 | 2 fF to ground, each rail | 44.6 | +1.6 % |
| mcml_dff_x4 | tt | Q_P n+ Q=1 | 43.9 | 5 fF to ground, each rail | 45.6 | +3.9 % |
| mcml_dff_x4 | tt | Q_P n+ Q=1 | 43.9 | 10 fF to ground, each rail | 47.1 | +7.3 % |
| mcml_dff_x4 | tt | Q_P n+ Q=1 | 43.9 | 20 ps fall time | 44.9 | +2.2 % |
| mcml_dff_x4 | tt | Q_P n+ Q=1 | 43.9 | 200 ps fall time | 50.3 | +14.5 % |
| sg13g2_dlhq_1 | ss | a_626_193# n+ Q=1 | 8.28 | 0.5 fF between the rails | 8.94 | +7.9 % |
| sg13g2_dlhq_1 | ss | a_626_193# n+ Q=1 | 8.28 | 1 fF between the rails | 9.59 | +15.7 % |
| sg13g2_dlhq_1 | ss | a_626_193# n+ Q=1 | 8.28 | 2 fF between the rails | 10.9 | +31.1 % |
| sg13g2_dlhq_1 | ss | a_626_193# n+ Q=1 | 8.28 | 2 fF to ground, each rail | 9.96 | +20.2 % |
| sg13g2_dlhq_1 | ss | a_626_193# n+ Q=1 | 8.28 | 5 fF to ground, each rail | 12.5 | +50.9 % |
| sg13g2_dlhq_1 | ss | a_626_193# n+ Q=1 | 8.28 | 10 fF to ground, each rail | 16.6 | +100.0 % |
| sg13g2_dlhq_1 | ss | a_626_193# n+ Q=1 | 8.28 | 20 ps fall time | 7.31 | -11.7 % |
| sg13g2_dlhq_1 | ss | a_626_193# n+ Q=1 | 8.28 | 200 ps fall time | 12.6 | +51.7 % |
| sg13g2_dlhq_1 | tt | a_626_193# n+ Q=1 | 10.1 | 0.5 fF between the rails | 10.9 | +7.3 % |
| sg13g2_dlhq_1 | tt | a_626_193# n+ Q=1 | 10.1 | 1 fF between the rails | 11.6 | +14.5 % |
| sg13g2_dlhq_1 | tt | a_626_193# n+ Q=1 | 10.1 | 2 fF between the rails | 13 | +28.3 % |
| sg13g2_dlhq_1 | tt | a_626_193# n+ Q=1 | 10.1 | 2 fF to ground, each rail | 12 | +18.9 % |
| sg13g2_dlhq_1 | tt | a_626_193# n+ Q=1 | 10.1 | 5 fF to ground, each rail | 14.8 | +46.1 % |
| sg13g2_dlhq_1 | tt | a_626_193# n+ Q=1 | 10.1 | 10 fF to ground, each rail | 19.4 | +91.5 % |
| sg13g2_dlhq_1 | tt | a_626_193# n+ Q=1 | 10.1 | 20 ps fall time | 8.56 | -15.5 % |
| sg13g2_dlhq_1 | tt | a_626_193# n+ Q=1 | 10.1 | 200 ps fall time | 17.4 | +71.9 % |

* mcml_dff_x4, tt: capacitance to ground on each rail raises the critical charge by 0.32 fC per fF; capacitance between the rails raises it by 0.62 fC per fF. Between its rails the extraction finds at most 3.40 fF, so taking all of it away by spacing would change the critical charge by -2.11 fC at most (-4.8 % of 43.9 fC): larger spacing does not raise it.
* mcml_dff_x4, ss: capacitance to ground on each rail raises the critical charge by 0.27 fC per fF; capacitance between the rails raises it by 0.54 fC per fF. Between its rails the extraction finds at most 3.40 fF, so taking all of it away by spacing would change the critical charge by -1.82 fC at most (-4.8 % of 37.9 fC): larger spacing does not raise it.
* sg13g2_dlhq_1, tt: capacitance to ground on each rail raises the critical charge by 0.92 fC per fF; capacitance between the rails raises it by 1.43 fC per fF. Between its rails the extraction finds at most 0.18 fF, so taking all of it away by spacing would change the critical charge by -0.26 fC at most (-2.6 % of 10.1 fC): larger spacing does not raise it.
* sg13g2_dlhq_1, ss: capacitance to ground on each rail raises the critical charge by 0.83 fC per fF; capacitance between the rails raises it by 1.29 fC per fF. Between its rails the extraction finds at most 0.18 fF, so taking all of it away by spacing would change the critical charge by -0.23 fC at most (-2.8 % of 8.28 fC): larger spacing does not raise it.

## What to pick

The charge each cell withstands at every corner checked (the smallest critical charge over its nodes, diffusions, stored states and the corners tt, ss). For a target charge, pick the smallest drive whose figure exceeds it.

| function | X1 | X2 | X4 | X8 |
|---|---|---|---|---|
| dff | 10.4 | 20.2 | 37.9 | 74.6 |
| dlat | 10 | 18.9 | 36.9 | 72.3 |

The kit latch sg13g2_dlhq_1: 8.28 fC.

Above the largest drive's figure, or to harden a drive without a larger one, add capacitance to the storage rails (a capacitor on each rail or a wider hold pair, a description knob not built yet): on mcml_dff_x4 each fF on each rail adds 0.32 fC at tt and 0.27 fC at ss (the study above; simulated on the extracted netlist with the capacitor added, not drawn).

At tt the critical charge of the dff grows as I^0.95 over the drives and as I^-0.02 over the tail sweep of mcml_dff_x4: more tail current at the same devices buys little of what a larger drive buys.

At ss the critical charge of the dff grows as I^0.94 over the drives and as I^-0.03 over the tail sweep of mcml_dff_x4: more tail current at the same devices buys little of what a larger drive buys.

## Failures

* mcml_dff_x2 ss nominal HA n+ state 1: the state is unresolved after 75.1 fC
