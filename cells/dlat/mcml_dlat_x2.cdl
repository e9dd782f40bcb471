* mcml_dlat_x2: MCML D latch, transparent while CK is high, drive X2.
* Tail 48 uA; sizes from tech/sizes.json, entry "latch", X2.
.SUBCKT mcml_dlat_x2 D_P D_N CK_P CK_N Q_P Q_N VDD VSS VN VP
MT T VN VSS VSS sg13_lv_nmos m=1 w=3.200u l=0.500u ng=4
M1P X1 CK_P T VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M1N X0 CK_N T VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M2AP Q_N D_P X1 VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2AN Q_P D_N X1 VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2BP Q_N Q_P X0 VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
M2BN Q_P Q_N X0 VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
MLQ_P Q_P VP VDD VDD sg13_lv_pmos m=1 w=1.680u l=0.750u ng=4
MLQ_N Q_N VP VDD VDD sg13_lv_pmos m=1 w=1.680u l=0.750u ng=4
.ENDS
