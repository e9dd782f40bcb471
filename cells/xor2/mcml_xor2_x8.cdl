* mcml_xor2_x8: MCML XOR2, Z = A ^ B, drive X8.
* Tail 192 uA; sizes from tech/sizes.json, entry "2", X8.
.SUBCKT mcml_xor2_x8 A_P A_N B_P B_N Z_P Z_N VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=12.800u l=0.500u ng=16
M1P X1 B_P S VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M1N X0 B_N S VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M2AP Z_P A_P X1 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M2AN Z_N A_N X1 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M2BP Z_N A_P X0 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M2BN Z_P A_N X0 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=6.560u l=0.750u ng=16
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=6.560u l=0.750u ng=16
.ENDS
