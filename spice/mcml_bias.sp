* mcml_bias: replica bias for the PEMSYN MCML library (IHP SG13G2, 1.2 V).
*
* VN biases every tail, VP every PMOS load (both shared tracks).
* Swing = VDD/4: a divider of four equal rppd units gives t75 = 0.75*VDD.
* X1 tail current = (VDD/4)/R0, R0 one more equal unit.
* Loop N: half-gate replica with R0 as its load (switch gate at VDD); OTA N
*   moves VN until the replica output sits at t75, so the replica tail, at
*   the drain voltage it has in a gate, carries (VDD/4)/R0.
* Loop P: the same half gate with a PMOS load; OTA P moves VP until its
*   output sits at t75, so load * tail current = VDD/4.
* Parameters are the X1 replica sizes (tail, level-1 pair, load); size.py
* passes the values of tech/sizes.json and checks these defaults against it.
.subckt mcml_bias VDD VSS VN VP
+ wt=2u nt=2 lt=1u w1=0.7u n1=2 l1=0.13u wl=0.5u nl=1 ll=0.18u
* reference divider, t75 = 0.75*VDD
XRD1 VDD t75 VSS rppd w=0.5u l=29.25u
XRD2 t75 tm1 VSS rppd w=0.5u l=29.25u
XRD3 tm1 tm2 VSS rppd w=0.5u l=29.25u
XRD4 tm2 VSS VSS rppd w=0.5u l=29.25u
* OTA bias: about (VDD - Vgs)/60k into a diode, mirrored 1:1 to the OTA tails
XRB1 VDD rb1 VSS rppd w=0.5u l=29.25u
XRB2 rb1 rb2 VSS rppd w=0.5u l=29.25u
XRB3 rb2 rb3 VSS rppd w=0.5u l=29.25u
XRB4 rb3 vbn VSS rppd w=0.5u l=29.25u
XMB0 vbn vbn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
* loop N: R0-loaded replica
XR0 VDD na VSS rppd w=0.5u l=29.25u
XSA na VDD xa VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XTA xa VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XNT sn vbn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XNA dna t75 sn VSS sg13_lv_nmos w=4u l=1u ng=1
XNB dnb na sn VSS sg13_lv_nmos w=4u l=1u ng=1
XNC dna dna VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XND dnb dnb VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XNE mn dna VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XNF VN dnb VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XNG mn mn VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XNH VN mn VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XCN VSS VN VSS VSS sg13_lv_nmos w=15u l=15u ng=1
* loop P: PMOS-loaded replica
XLB nb VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XSB nb VDD xb VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XTB xb VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XPT sp vbn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XPA dpa t75 sp VSS sg13_lv_nmos w=4u l=1u ng=1
XPB dpb nb sp VSS sg13_lv_nmos w=4u l=1u ng=1
XPC dpa dpa VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPD dpb dpb VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPE mp dpa VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPF VP dpb VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XPG mp mp VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XPH VP mp VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XCP VDD VP VDD VDD sg13_lv_pmos w=15u l=15u ng=1
.ends mcml_bias
