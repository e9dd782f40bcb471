* mcml_mux2_x4: MCML MUX2, Z = S ? B : A, drive X4.
* Tail 96 uA; sizes from tech/sizes.json, entry "2", X4.
.SUBCKT mcml_mux2_x4 A_P A_N B_P B_N S_P S_N Z_P Z_N VDD VSS VN VP
MT T VN VSS VSS sg13_lv_nmos m=1 w=6.400u l=0.500u ng=8
M1P X1 S_P T VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M1N X0 S_N T VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2AP Z_N B_P X1 VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2AN Z_P B_N X1 VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2BP Z_N A_P X0 VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2BN Z_P A_N X0 VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=3.280u l=0.750u ng=8
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=3.280u l=0.750u ng=8
.ENDS
