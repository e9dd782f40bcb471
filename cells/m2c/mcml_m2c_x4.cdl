* mcml_m2c_x4: MCML-to-CMOS converter, Z = A, drive X4.
* Comparator: pair M1P/M1N on the X4 tail into PMOS diodes MPD1/MPD2; MPM1
* mirrors the A_P side up into Y, MPM2 and MND/MNM the A_N side down from Y.
* MI1 and MI2 (sg13g2_inv_4 size) restore the edges and drive Z.
* Sizes from tech/sizes.json, entry "m2c", X4.
.SUBCKT mcml_m2c_x4 A_P A_N Z VDD VSS VN VP
MT S VN VSS VSS sg13_lv_nmos m=1 w=6.400u l=0.500u ng=8
M1P D1 A_P S VSS sg13_lv_nmos m=1 w=3.200u l=0.130u ng=8
M1N D2 A_N S VSS sg13_lv_nmos m=1 w=3.200u l=0.130u ng=8
MPD1 D1 D1 VDD VDD sg13_lv_pmos m=1 w=2.000u l=0.130u ng=4
MPD2 D2 D2 VDD VDD sg13_lv_pmos m=1 w=2.000u l=0.130u ng=4
MPM1 Y D1 VDD VDD sg13_lv_pmos m=1 w=4.000u l=0.130u ng=8
MPM2 O2 D2 VDD VDD sg13_lv_pmos m=1 w=4.000u l=0.130u ng=8
MND O2 O2 VSS VSS sg13_lv_nmos m=1 w=2.400u l=0.130u ng=4
MNM Y O2 VSS VSS sg13_lv_nmos m=1 w=2.600u l=0.130u ng=4
MI1N YB Y VSS VSS sg13_lv_nmos m=1 w=1.200u l=0.130u ng=4
MI1P YB Y VDD VDD sg13_lv_pmos m=1 w=2.400u l=0.130u ng=4
MI2N Z YB VSS VSS sg13_lv_nmos m=1 w=2.960u l=0.130u ng=4
MI2P Z YB VDD VDD sg13_lv_pmos m=1 w=4.480u l=0.130u ng=8
.ENDS
