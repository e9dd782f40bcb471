* mcml_bias: replica bias for the PEMSYN MCML library (IHP SG13G2, 1.2 V).
* VN biases every tail, VP every PMOS load. Swing = VDD/4 by a ratio of
* equal rppd units; X1 tail current = (VDD/4)/R0 with R0 one such unit.
* Parameters are the X1 replica sizes; size.py passes the values of
* tech/sizes.json and checks that the defaults here agree with it.
.subckt mcml_bias VDD VSS VN VP
+ wt=1u nt=2 lt=0.5u w1=1u n1=2 l1=0.13u wl=0.5u nl=1 ll=0.18u
* reference divider: t75 = 0.75*VDD (output-low reference), t25 = 0.25*VDD
XRD1 VDD t75 VSS rppd w=0.5u l=29.25u
XRD2 t75 tm VSS rppd w=0.5u l=29.25u
XRD3 tm t25 VSS rppd w=0.5u l=29.25u
XRD4 t25 VSS VSS rppd w=0.5u l=29.25u
* OTA bias current, about (VDD-Vgs)/60k
XRB1 VDD rb1 VSS rppd w=0.5u l=29.25u
XRB2 rb1 rb2 VSS rppd w=0.5u l=29.25u
XRB3 rb2 rb3 VSS rppd w=0.5u l=29.25u
XRB4 rb3 vbn VSS rppd w=0.5u l=29.25u
XMB0 vbn vbn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMB1 vbp vbn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMB2 vbp vbp VDD VDD sg13_lv_pmos w=1u l=1u ng=1
* current loop: OTA1 (PMOS input) holds V(na) = t25, so I(R0) = VDD/4/R0
XR0 na VSS VSS rppd w=0.5u l=29.25u
XMP0 na g0 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM1T s1 vbp VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XM1A g0 t25 s1 VDD sg13_lv_pmos w=4u l=1u ng=1
XM1B d1 na s1 VDD sg13_lv_pmos w=4u l=1u ng=1
XM1C d1 d1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XM1D g0 d1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XCC1 VDD g0 VDD VDD sg13_lv_pmos w=5u l=5u ng=1
* mirror into the diode-connected X1 tail replica: VN
XMP1 VN g0 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMN VN VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
* swing loop: X1 half-gate replica; OTA2 holds V(nb) = t75 by moving VP
XLB nb VP VDD VDD sg13_lv_pmos w={wl*nl} l={ll} ng={nl}
XSB nb VDD xb VSS sg13_lv_nmos w={w1*n1} l={l1} ng={n1}
XTB xb VN VSS VSS sg13_lv_nmos w={wt*nt} l={lt} ng={nt}
* OTA2: symmetrical OTA (NMOS input) drives VP directly; its output
* swings almost rail to rail, and VP's own capacitance is the dominant pole
XM2T s2 vbn VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XM2A d2a t75 s2 VSS sg13_lv_nmos w=4u l=1u ng=1
XM2B d2b nb s2 VSS sg13_lv_nmos w=4u l=1u ng=1
XM2C d2a d2a VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM2D d2b d2b VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM2E m2 d2a VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM2F VP d2b VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM2G m2 m2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XM2H VP m2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XCC2 VDD VP VDD VDD sg13_lv_pmos w=10u l=10u ng=1
.ends mcml_bias
