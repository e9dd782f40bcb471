* mcml_buf_x2: MCML buffer, Z = A, drive X2.
* Tail 48 uA; sizes from tech/sizes.json, entry "1", X2.
.SUBCKT mcml_buf_x2 A_P A_N Z_P Z_N VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=3.200u l=0.500u ng=4
M1P Z_N A_P S VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M1N Z_P A_N S VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=1.740u l=0.750u ng=4
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=1.740u l=0.750u ng=4
.ENDS
