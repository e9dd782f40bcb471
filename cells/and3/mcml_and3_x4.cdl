* mcml_and3_x4: MCML AND3, Z = A & B & C, drive X4.
* Tail 96 uA; sizes from tech/sizes.json, entry "3", X4.
.SUBCKT mcml_and3_x4 A_P A_N B_P B_N C_P C_N Z_P Z_N VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=6.400u l=0.500u ng=8
M1P X1 C_P S VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M1N Y1 C_N S VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2P X2 B_P X1 VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
M2N Y2 B_N X1 VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
M3P Z_N A_P X2 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M3N Z_P A_N X2 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
* dummies (gate VDD): every path to Z_P as deep as the full stack
MD2 W1 VDD Y1 VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
MD3A Z_P VDD W1 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
MD3B Z_P VDD Y2 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=3.240u l=0.750u ng=8
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=3.240u l=0.750u ng=8
.ENDS
