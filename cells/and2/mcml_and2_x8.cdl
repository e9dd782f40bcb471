* mcml_and2_x8: MCML AND2, Z = A & B, drive X8.
* Tail 192 uA; sizes from tech/sizes.json, entry "2", X8.
.SUBCKT mcml_and2_x8 A_P A_N B_P B_N Z_P Z_N VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=12.800u l=0.500u ng=16
M1P X B_P S VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M1N Y B_N S VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M2P Z_N A_P X VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M2N Z_P A_N X VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
* dummy top device: the B pair's N side sees the same stack as its P side
MD2 Z_P VDD Y VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=6.560u l=0.750u ng=16
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=6.560u l=0.750u ng=16
.ENDS
