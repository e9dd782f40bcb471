* mcml_nand2_x2: MCML NAND2, Z = !(A & B), drive X2.
* Tail 48 uA; sizes from tech/sizes.json, entry "2", X2.
.SUBCKT mcml_nand2_x2 A_P A_N B_P B_N Z_P Z_N VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=3.200u l=0.500u ng=4
M1P X B_P S VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M1N Y B_N S VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M2P Z_P A_P X VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M2N Z_N A_N X VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
* dummy top device: the B pair's N side sees the same stack as its P side
MD2 Z_N VDD Y VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=1.640u l=0.750u ng=4
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=1.640u l=0.750u ng=4
.ENDS
