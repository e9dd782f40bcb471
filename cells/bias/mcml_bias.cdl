* mcml_bias: replica bias of the PEMSYN MCML library, drives VN and VP.
* Circuit: docs/electrical.md section 5 (simulated as spice/mcml_bias.sp).
* Sizes from tech/sizes.json, entry "bias", X1; replica devices are the
* level-1 X1 tail, pair and load.  VP is held at VSS (deep-triode loads);
* VN sets the tail current that makes the replica swing VDD/4.
.SUBCKT mcml_bias VDD VSS VN VP
* divider RD1..RD8: t75 = (3/4) VDD, t50 = VDD/2
RD1 VDD d1 VSS rppd w=0.5u l=14.5u
RD2 d1 t75 VSS rppd w=0.5u l=14.5u
RD3 t75 d3 VSS rppd w=0.5u l=14.5u
RD4 d3 t50 VSS rppd w=0.5u l=14.5u
RD5 t50 d5 VSS rppd w=0.5u l=14.5u
RD6 d5 d6 VSS rppd w=0.5u l=14.5u
RD7 d6 d7 VSS rppd w=0.5u l=14.5u
RD8 d7 VSS VSS rppd w=0.5u l=14.5u
* VP held at VSS
MVP VP VDD VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
* loop N: replica half gate, OTA N
MLP nb VP VDD VDD sg13_lv_pmos m=1 w=0.880u l=0.750u ng=2
MSP nb VDD xb VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
MFP VDD t75 xb VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
MTP xb VN VSS VSS sg13_lv_nmos m=1 w=1.600u l=0.500u ng=2
MNT sn VN VSS VSS sg13_lv_nmos m=1 w=0.5u l=1u ng=1
MNS sn t50 VSS VSS sg13_lv_nmos m=1 w=0.3u l=2u ng=1
MNA dna t75 sn VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=4
MNB dnb nb sn VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=4
MNC dna dna VDD VDD sg13_lv_pmos m=1 w=1u l=1u ng=2
MND dnb dnb VDD VDD sg13_lv_pmos m=1 w=1u l=1u ng=2
MNE mn dna VDD VDD sg13_lv_pmos m=1 w=0.5u l=2u ng=1
MNF VN dnb VDD VDD sg13_lv_pmos m=1 w=0.5u l=2u ng=1
MNG mn mn VSS VSS sg13_lv_nmos m=1 w=0.5u l=2u ng=1
MNH VN mn VSS VSS sg13_lv_nmos m=1 w=0.5u l=2u ng=1
MCN VDD VN VDD VDD sg13_lv_pmos m=1 w=4.8u l=2u ng=8
.ENDS
