* mcml_inv_x1: MCML inverter, Z = !A, drive X1.
* Tail 24 uA; sizes from tech/sizes.json, entry "1", X1.
.SUBCKT mcml_inv_x1 A_P A_N Z_P Z_N VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=1.600u l=0.500u ng=2
M1P Z_P A_P S VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
M1N Z_N A_N S VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=0.870u l=0.750u ng=2
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=0.870u l=0.750u ng=2
.ENDS
