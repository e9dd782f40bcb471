* mcml_c2m_x1: CMOS-to-MCML converter, Z = A, drive X1.
* MIN/MIP invert A; A and AN steer a level-1 X1 stage (tail 24 uA).
* Sizes from tech/sizes.json, entry "c2m", X1.
.SUBCKT mcml_c2m_x1 A Z_P Z_N VDD VSS VN VP
MIN AN A VSS VSS sg13_lv_nmos m=1 w=0.500u l=0.130u ng=1
MIP AN A VDD VDD sg13_lv_pmos m=1 w=1.000u l=0.130u ng=2
MT S VN VSS VSS sg13_lv_nmos m=1 w=1.600u l=0.500u ng=2
M1P Z_N A S VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
M1N Z_P AN S VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=0.870u l=0.750u ng=2
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=0.870u l=0.750u ng=2
.ENDS
