* mcml_bias: replica bias for the PEMSYN MCML library (IHP SG13G2, 1.2 V).
* Pins VDD VSS VN VP.  VN biases every tail, VP every PMOS load.
*
* Ten equal rppd segments RD1..RD8, RN1, RN2 (0.5 x 14.5 um, 7.5 kOhm).
* Divider RD1..RD8: t75 = 0.75*VDD (output-low reference, swing = VDD/4 as a
*   resistor ratio) and t50 = VDD/2 (start-up bias of the OTA tails).
* Loop N: half-gate replica, tail MTN, on device MSN (gate VDD) into
*   R0 = RN1 + RN2, off device MFN (gate t75 = a low input) into VDD.  OTA N
*   moves VN until na = t75: the on side carries (VDD/4)/R0 = 20 uA at 1.2 V
*   and the tail that plus the leakage of the off device, as in a gate.
* Loop P: the same half gate (MTP, MSP, MFP) with the gate load MLP; OTA P
*   moves VP until nb = t75, so load * on-side current = VDD/4.
* OTAs: symmetrical (NMOS pair, PMOS mirrors, NMOS mirror) so that VN and VP
*   reach close to the rails; single stage, dominant pole at the output,
*   output mirrors 1:8 (OTA P 1:16) to keep the unity-gain frequency low.
*   Tails MNT, MPT mirror the replica tail (gate VN); MNS, MPS (gate t50)
*   keep them alive at power-up, when VN is still 0.  OTA P holds VP down to 0.19 V (ss):
*   its output mirrors are stacks of two (MPE/MPK, MPF/MPL, MPG/MPI,
*   MPH/MPJ) for output resistance, which keeps its offset small there.
* MCN, MCP: PMOS gate capacitors to VDD (inverted at VN and VP, where an NMOS
*   gate would sit near threshold).
* Parameters: the replica devices are the level-1 X1 tail (MTN, MTP), pair
* (MSN, MFN, MSP, MFP) and load (MLP); size.py passes the sizes of
* tech/sizes.json and checks that these defaults equal them.
.subckt mcml_bias VDD VSS VN VP
+ wt=1u nt=4 lt=1u w1=0.7u n1=2 l1=0.13u wl=0.5u nl=1 ll=0.18u
XRD1 VDD d1 VSS rppd w=0.5u l=14.5u
XRD2 d1 t75 VSS rppd w=0.5u l=14.5u
XRD3 t75 d3 VSS rppd w=0.5u l=14.5u
XRD4 d3 t50 VSS rppd w=0.5u l=14.5u
XRD5 t50 d5 VSS rppd w=0.5u l=14.5u
XRD6 d5 d6 VSS rppd w=0.5u l=14.5u
XRD7 d6 d7 VSS rppd w=0.5u l=14.5u
XRD8 d7 VSS VSS rppd w=0.5u l=14.5u
* loop N
XRN1 VDD rn VSS rppd w=0.5u l=14.5u
XRN2 rn na VSS rppd w=0.5u l=14.5u
XMSN na VDD xa VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XMFN VDD t75 xa VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XMTN xa VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XMNT sn VN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMNS sn t50 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMNA dna t75 sn VSS sg13_lv_nmos w=1.6u l=1u ng=1
XMNB dnb na sn VSS sg13_lv_nmos w=1.6u l=1u ng=1
XMNC dna dna VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMND dnb dnb VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMNE mn dna VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMNF VN dnb VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMNG mn mn VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNH VN mn VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMCN VDD VN VDD VDD sg13_lv_pmos w=6.4u l=2u ng=4
* loop P
XMLP nb VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XMSP nb VDD xb VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XMFP VDD t75 xb VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XMTP xb VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
XMPT sp VN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMPS sp t50 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMPA dpa t75 sp VSS sg13_lv_nmos w=1.6u l=1u ng=1
XMPB dpb nb sp VSS sg13_lv_nmos w=1.6u l=1u ng=1
XMPC dpa dpa VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMPD dpb dpb VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMPE mp dpa ep VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMPK ep dpa VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMPF VP dpb fp VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMPL fp dpb VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMPG mp mp gp VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMPI gp mp VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMPH VP mp hp VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMPJ hp mp VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMCP VDD VP VDD VDD sg13_lv_pmos w=12.8u l=2u ng=8
.ends mcml_bias
