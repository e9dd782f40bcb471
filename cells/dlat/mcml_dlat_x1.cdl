* mcml_dlat_x1: MCML D latch, transparent while CK is high, drive X1.
* Tail 24 uA; sizes from tech/sizes.json, entry "latch", X1.
.SUBCKT mcml_dlat_x1 D_P D_N CK_P CK_N Q_P Q_N VDD VSS VN VP
MT T VN VSS VSS sg13_lv_nmos m=1 w=1.600u l=0.500u ng=2
M1P X1 CK_P T VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
M1N X0 CK_N T VSS sg13_lv_nmos m=1 w=2.000u l=0.130u ng=4
M2AP Q_N D_P X1 VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M2AN Q_P D_N X1 VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M2BP Q_N Q_P X0 VSS sg13_lv_nmos m=1 w=6.000u l=0.130u ng=12
M2BN Q_P Q_N X0 VSS sg13_lv_nmos m=1 w=6.000u l=0.130u ng=12
MLQ_P Q_P VP VDD VDD sg13_lv_pmos m=1 w=0.840u l=0.750u ng=2
MLQ_N Q_N VP VDD VDD sg13_lv_pmos m=1 w=0.840u l=0.750u ng=2
.ENDS
