* mcml_and2_x1: MCML AND2, Z = A & B, drive X1.
* Tail 24 uA; sizes from tech/sizes.json, entry "2", X1.
.SUBCKT mcml_and2_x1 A_P A_N B_P B_N Z_P Z_N VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=1.600u l=0.500u ng=2
M1P X B_P S VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
M1N Y B_N S VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
M2P Z_N A_P X VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
M2N Z_P A_N X VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
* dummy top device: the B pair's N side sees the same stack as its P side
MD2 Z_P VDD Y VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=0.820u l=0.750u ng=2
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=0.820u l=0.750u ng=2
.ENDS
