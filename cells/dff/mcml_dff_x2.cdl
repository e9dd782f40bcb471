* mcml_dff_x2: MCML master-slave D flip-flop, rising edge of CK, drive X2.
* Tail 48 uA; sizes from tech/sizes.json, entry "latch", X2.
.SUBCKT mcml_dff_x2 D_P D_N CK_P CK_N Q_P Q_N VDD VSS VN VP
* master latch, transparent while CK is low
MT T1 VN VSS VSS sg13_lv_nmos m=1 w=3.200u l=0.500u ng=4
M1AP HA CK_P T1 VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M1AN XA CK_N T1 VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M2AP M_N D_P XA VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2AN M_P D_N XA VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2BP M_N M_P HA VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
M2BN M_P M_N HA VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
MLM_P M_P VP VDD VDD sg13_lv_pmos m=1 w=1.680u l=0.750u ng=4
MLM_N M_N VP VDD VDD sg13_lv_pmos m=1 w=1.680u l=0.750u ng=4
* slave latch, transparent while CK is high
MT2 T2 VN VSS VSS sg13_lv_nmos m=1 w=3.200u l=0.500u ng=4
M1BP XB CK_P T2 VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M1BN HB CK_N T2 VSS sg13_lv_nmos m=1 w=4.000u l=0.130u ng=8
M2CP Q_N M_P XB VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2CN Q_P M_N XB VSS sg13_lv_nmos m=1 w=8.000u l=0.130u ng=16
M2DP Q_N Q_P HB VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
M2DN Q_P Q_N HB VSS sg13_lv_nmos m=1 w=12.000u l=0.130u ng=24
MLQ_P Q_P VP VDD VDD sg13_lv_pmos m=1 w=1.680u l=0.750u ng=4
MLQ_N Q_N VP VDD VDD sg13_lv_pmos m=1 w=1.680u l=0.750u ng=4
.ENDS
