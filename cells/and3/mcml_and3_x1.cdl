* mcml_and3_x1: MCML AND3, Z = A & B & C, drive X1.
* Tail 24 uA; sizes from tech/sizes.json, entry "3", X1.
.SUBCKT mcml_and3_x1 A_P A_N B_P B_N C_P C_N Z_P Z_N VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=1.600u l=0.500u ng=2
M1P X1 C_P S VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
M1N Y1 C_N S VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
M2P X2 B_P X1 VSS sg13_lv_nmos m=1 w=3.000u l=0.130u ng=6
M2N Y2 B_N X1 VSS sg13_lv_nmos m=1 w=3.000u l=0.130u ng=6
M3P Z_N A_P X2 VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M3N Z_P A_N X2 VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
* dummies (gate VDD): every path to Z_P as deep as the full stack
MD2 W1 VDD Y1 VSS sg13_lv_nmos m=1 w=3.000u l=0.130u ng=6
MD3A Z_P VDD W1 VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
MD3B Z_P VDD Y2 VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=0.810u l=0.750u ng=2
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=0.810u l=0.750u ng=2
.ENDS
