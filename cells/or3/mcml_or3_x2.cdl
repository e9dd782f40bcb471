* mcml_or3_x2: MCML OR3, Z = A | B | C, drive X2 (the AND3 stack on the other rail
* of every input and of the output).
* Tail 48 uA; sizes from tech/sizes.json, entry "3", X2.
.SUBCKT mcml_or3_x2 A_P A_N B_P B_N C_P C_N Z_P Z_N VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=3.200u l=0.500u ng=4
M1P Y1 C_P S VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M1N X1 C_N S VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M2P Y2 B_P X1 VSS sg13_lv_nmos m=1 w=6.000u l=0.130u ng=12
M2N X2 B_N X1 VSS sg13_lv_nmos m=1 w=6.000u l=0.130u ng=12
M3P Z_N A_P X2 VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M3N Z_P A_N X2 VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
* dummies (gate VDD): every path to Z_N as deep as the full stack
MD2 W1 VDD Y1 VSS sg13_lv_nmos m=1 w=6.000u l=0.130u ng=12
MD3A Z_N VDD W1 VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
MD3B Z_N VDD Y2 VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=1.620u l=0.750u ng=4
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=1.620u l=0.750u ng=4
.ENDS
