* MCML gate templates used by the PEMSYN sizing benches (IHP SG13G2 lv devices).
* One template per stack depth. Sizes are parameters: X1 finger width wf*,
* finger count n* (already multiplied by the drive), length l*. Suffix t =
* tail, l = PMOS load, 1..3 = pair level counted from the tail upward.
* Every input and output is a differential pair at the level-1 common mode
* (high = VDD, low = VDD - swing); lower-level pairs take the same levels.

* level 1: buffer, Y = A
.subckt mcml_l1 A AN Y YN VDD VSS VN VP
+ wt=1u nt=2 lt=0.5u wl=0.5u nl=1 ll=0.18u w1=1u n1=2 l1=0.13u
XT x VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XA1 YN A x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XA2 Y AN x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XL1 Y VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XL2 YN VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
.ends mcml_l1

* level 2: multiplexer, Y = S ? A : B (S bottom pair, A/B top pairs)
.subckt mcml_l2 S SN A AN B BN Y YN VDD VSS VN VP
+ wt=1u nt=2 lt=0.5u wl=0.5u nl=1 ll=0.18u w1=1u n1=2 l1=0.13u w2=1u n2=2 l2=0.13u
XT x VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XS1 xa S x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XS2 xb SN x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XA1 YN A xa VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XA2 Y AN xa VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XB1 YN B xb VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XB2 Y BN xb VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XL1 Y VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XL2 YN VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
.ends mcml_l2

* level 3: multiplexer, Y = S1 ? (S0 ? D3 : D2) : (S0 ? D1 : D0)
.subckt mcml_l3 S1 S1N S0 S0N D0 D0N D1 D1N D2 D2N D3 D3N Y YN VDD VSS VN VP
+ wt=1u nt=2 lt=0.5u wl=0.5u nl=1 ll=0.18u w1=1u n1=2 l1=0.13u w2=1u n2=2 l2=0.13u
+ w3=1u n3=2 l3=0.13u
XT x VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XS11 m1 S1 x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XS12 m0 S1N x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XS01 t3 S0 m1 VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XS02 t2 S0N m1 VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XS03 t1 S0 m0 VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XS04 t0 S0N m0 VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XD01 YN D0 t0 VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XD02 Y D0N t0 VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XD11 YN D1 t1 VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XD12 Y D1N t1 VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XD21 YN D2 t2 VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XD22 Y D2N t2 VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XD31 YN D3 t3 VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XD32 Y D3N t3 VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XL1 Y VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XL2 YN VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
.ends mcml_l3

* level 2: AND2, Y = A & B (B bottom pair, A top pair).  The bottom pair's
* N side reaches Y through a dummy top device XDA (gate at VDD, the high
* input level, sized as the top pair), so both of its sides see the same
* stack: without it the direct side is stronger, which shifts the B
* transfer curve (NM of B at ss 81 mV against 108 mV) and lets the off
* device's leakage drain straight into Y.
.subckt mcml_and2 A AN B BN Y YN VDD VSS VN VP
+ wt=1u nt=2 lt=0.5u wl=0.5u nl=1 ll=0.18u w1=1u n1=2 l1=0.13u w2=1u n2=2 l2=0.13u
XT x VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XB1 xa B x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XB2 xd BN x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XA1 YN A xa VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XA2 Y AN xa VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XDA Y VDD xd VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XL1 Y VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XL2 YN VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
.ends mcml_and2

* level 3: AND3, Y = A & B & C (C bottom, B middle, A top); dummies (gate
* VDD) give every path to Y the depth of the full stack: XDB (middle size)
* and XDC (top size) above the C pair's N side, XDD (top size) above the B
* pair's N side.
.subckt mcml_and3 A AN B BN C CN Y YN VDD VSS VN VP
+ wt=1u nt=2 lt=0.5u wl=0.5u nl=1 ll=0.18u w1=1u n1=2 l1=0.13u w2=1u n2=2 l2=0.13u
+ w3=1u n3=2 l3=0.13u
XT x VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XC1 xc C x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XC2 yc CN x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XDB zc VDD yc VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XDC Y VDD zc VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XB1 xb B xc VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XB2 yb BN xc VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XDD Y VDD yb VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XA1 YN A xb VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XA2 Y AN xb VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XL1 Y VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XL2 YN VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
.ends mcml_and3

* level 3: AND-OR, Y = A & B | C (C bottom, B middle, A top); dummies as in
* the AND3: XDB, XDC above the C pair's P side (into YN), XDD above the B
* pair's N side.
.subckt mcml_ao21 A AN B BN C CN Y YN VDD VSS VN VP
+ wt=1u nt=2 lt=0.5u wl=0.5u nl=1 ll=0.18u w1=1u n1=2 l1=0.13u w2=1u n2=2 l2=0.13u
+ w3=1u n3=2 l3=0.13u
XT x VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XC1 yc C x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XC2 xc CN x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XDB zc VDD yc VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XDC YN VDD zc VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XB1 xb B xc VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XB2 yb BN xc VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XDD Y VDD yb VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XA1 YN A xb VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XA2 Y AN xb VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XL1 Y VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XL2 YN VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
.ends mcml_ao21

* D latch, transparent while CK is high: clock pair (1), data pair (2) on
* the CK side, cross-coupled hold pair (3) on the CKN side
.subckt mcml_latch CK CKN D DN Q QN VDD VSS VN VP
+ wt=1u nt=2 lt=0.5u wl=0.5u nl=1 ll=0.18u w1=1u n1=2 l1=0.13u w2=1u n2=2 l2=0.13u
+ w3=1u n3=2 l3=0.13u
XT x VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XC1 xd CK x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XC2 xh CKN x VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XD1 QN D xd VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XD2 Q DN xd VSS sg13_lv_nmos w={w2*n2} l={l2} ng={n2}
XH1 QN Q xh VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XH2 Q QN xh VSS sg13_lv_nmos w={w3*n3} l={l3} ng={n3}
XL1 Q VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XL2 QN VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
.ends mcml_latch
