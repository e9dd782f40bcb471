* mcml_bias: replica bias for the PEMSYN MCML library (IHP SG13G2, 1.2 V).
* Pins VDD VSS VN VP.  VN biases every tail, VP every PMOS load.
*
* The loads are deep-triode PMOS with their gates at VSS: the largest
* overdrive the supply allows, which keeps the load's resistance at the
* output-low level within 1.5x of that at the output-high level at every
* corner (docs/electrical.md section 2).  MVP, an NMOS switch (gate VDD),
* holds the VP track at VSS.  The swing is then set by the tail current,
* which loop N sets through VN.
*
* Eight equal rppd segments RD1..RD8 (0.5 x 14.5 um, 7.5 kOhm): t75 =
*   (3/4) VDD, the output-low reference (swing = VDD/4 as a resistor ratio),
*   and t50 = VDD/2 (start-up bias of the OTA tail).
* Loop N: half-gate replica, tail MTP (gate VN), on device MSP (gate VDD)
*   into the gate load MLP (gate VP), off device MFP (gate t75, a low input)
*   into VDD, as in a gate.  OTA N moves VN until nb = t75: the load drops
*   VDD/4 at the on-side current, and the tail carries that plus the
*   leakage of the off device.
* OTA N: symmetrical (NMOS pair, PMOS mirrors, NMOS mirror) so that VN
*   reaches close to the rails; single stage, dominant pole at the output,
*   output mirrors 1:8 to keep the unity-gain frequency low.  Tail MNT
*   mirrors the replica tail (gate VN); MNS (gate t50) keeps it alive at
*   power-up, when VN is still 0.
* MCN: PMOS gate capacitor to VDD (inverted at VN, where an NMOS gate would
*   sit near threshold).
* Parameters: the replica devices are the level-1 X1 tail (MTP) and pair
* (MSP, MFP) and the replica load (MLP, netlist.REPLICA_LOAD); size.py
* passes them and checks that these defaults equal them.
.subckt mcml_bias VDD VSS VN VP
+ wt=0.8u nt=2 lt=0.5u w1=0.5u n1=4 l1=0.13u wl=0.44u nl=2 ll=0.75u
XRD1 VDD d1 VSS rppd w=0.5u l=14.5u
XRD2 d1 t75 VSS rppd w=0.5u l=14.5u
XRD3 t75 d3 VSS rppd w=0.5u l=14.5u
XRD4 d3 t50 VSS rppd w=0.5u l=14.5u
XRD5 t50 d5 VSS rppd w=0.5u l=14.5u
XRD6 d5 d6 VSS rppd w=0.5u l=14.5u
XRD7 d6 d7 VSS rppd w=0.5u l=14.5u
XRD8 d7 VSS VSS rppd w=0.5u l=14.5u
* VP held at VSS
XMVP VP VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* loop N: replica half gate
XMLP nb VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XMSP nb VDD xb VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XMFP VDD t75 xb VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XMTP xb VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
* OTA N
XMNT sn VN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMNS sn t50 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMNA dna t75 sn VSS sg13_lv_nmos w=2u l=0.13u ng=4
XMNB dnb nb sn VSS sg13_lv_nmos w=2u l=0.13u ng=4
XMNC dna dna VDD VDD sg13_lv_pmos w=1u l=1u ng=2
XMND dnb dnb VDD VDD sg13_lv_pmos w=1u l=1u ng=2
XMNE mn dna VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMNF VN dnb VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMNG mn mn VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNH VN mn VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMCN VDD VN VDD VDD sg13_lv_pmos w=4.8u l=2u ng=8
.ends mcml_bias
