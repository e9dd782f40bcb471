* mcml_dlat_x4: MCML D latch, transparent while CK is high, drive X4.
* Tail 96 uA; sizes from tech/sizes.json, entry "latch", X4.
.SUBCKT mcml_dlat_x4 D_P D_N CK_P CK_N Q_P Q_N VDD VSS VN VP
MT T VN VSS VSS sg13_lv_nmos m=1 w=6.400u l=0.500u ng=8
M1P X1 CK_P T VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M1N X0 CK_N T VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2AP Q_N D_P X1 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M2AN Q_P D_N X1 VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M2BP Q_N Q_P X0 VSS sg13_lv_nmos m=1 w=24.000u l=0.130u ng=48
M2BN Q_P Q_N X0 VSS sg13_lv_nmos m=1 w=24.000u l=0.130u ng=48
MLQ_P Q_P VP VDD VDD sg13_lv_pmos m=1 w=3.360u l=0.750u ng=8
MLQ_N Q_N VP VDD VDD sg13_lv_pmos m=1 w=3.360u l=0.750u ng=8
.ENDS
