* mcml_mux4_x4: MCML MUX4, Z = S1 ? (S0 ? D3 : D2) : (S0 ? D1 : D0), drive X4.
* Tail 96 uA; sizes from tech/sizes.json, entry "3", X4.
.SUBCKT mcml_mux4_x4 D0_P D0_N D1_P D1_N D2_P D2_N D3_P D3_N S0_P S0_N S1_P S1_N Z_P Z_N VDD VSS VN VP
MT T VN VSS VSS sg13_lv_nmos m=1 w=6.400u l=0.500u ng=8
M1P Y1 S1_P T VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M1N Y0 S1_N T VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2AP W3 S0_P Y1 VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
M2AN W2 S0_N Y1 VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
M2BP W1 S0_P Y0 VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
M2BN W0 S0_N Y0 VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
M3AP Z_N D3_P W3 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M3AN Z_P D3_N W3 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M3BP Z_N D2_P W2 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M3BN Z_P D2_N W2 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M3CP Z_N D1_P W1 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M3CN Z_P D1_N W1 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M3DP Z_N D0_P W0 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M3DN Z_P D0_N W0 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
MLZ_P Z_P VP VDD VDD sg13_lv_pmos m=1 w=3.240u l=0.750u ng=8
MLZ_N Z_N VP VDD VDD sg13_lv_pmos m=1 w=3.240u l=0.750u ng=8
.ENDS
