* mcml_dlat_x8: MCML D latch, transparent while CK is high, drive X8.
* Tail 192 uA; sizes from tech/sizes.json, entry "latch", X8.
.SUBCKT mcml_dlat_x8 D_P D_N CK_P CK_N Q_P Q_N VDD VSS VN VP
MT T VN VSS VSS sg13_lv_nmos m=1 w=12.800u l=0.500u ng=16
M1P X1 CK_P T VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M1N X0 CK_N T VSS sg13_lv_nmos m=1 w=16.000u l=0.130u ng=32
M2AP Q_N D_P X1 VSS sg13_lv_nmos m=1 w=32.000u l=0.130u ng=64
M2AN Q_P D_N X1 VSS sg13_lv_nmos m=1 w=32.000u l=0.130u ng=64
M2BP Q_N Q_P X0 VSS sg13_lv_nmos m=1 w=48.000u l=0.130u ng=96
M2BN Q_P Q_N X0 VSS sg13_lv_nmos m=1 w=48.000u l=0.130u ng=96
MLQ_P Q_P VP VDD VDD sg13_lv_pmos m=1 w=6.720u l=0.750u ng=16
MLQ_N Q_N VP VDD VDD sg13_lv_pmos m=1 w=6.720u l=0.750u ng=16
.ENDS
