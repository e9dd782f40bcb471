* mcml_buf_x8: MCML buffer, Z = A, drive X8.
* Tail 192 uA; sizes from tech/sizes.json, entry "1", X8.
.SUBCKT mcml_buf_x8 A_P A_N Z_P Z_N VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=12.800u l=0.500u ng=16
M1P Z_N A_P S VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M1N Z_P A_N S VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=6.960u l=0.750u ng=16
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=6.960u l=0.750u ng=16
.ENDS
