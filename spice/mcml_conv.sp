* PEMSYN converters between sg13g2 CMOS and MCML (IHP SG13G2, 1.2 V).
* Instance XNAME is device NAME of tech/sizes.json (levels.c2m / levels.m2c).

* mcml_c2m_x1: full-swing CMOS A to the MCML pair Z (high VDD, low VDD - VDD/4).
* MIN/MIP make AN; A and AN steer a level-1 X1 stage (tail MT from VN, pair
* M1P/M1N, loads from VP), so Z has the library's levels and tracks the bias.
* The pair gates see 0 and VDD, so it switches completely.
.subckt mcml_c2m_x1 A Z_P Z_N VDD VSS VN VP
XMIN AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP AN A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMT S VN VSS VSS sg13_lv_nmos w=1.6u l=0.5u ng=2
XM1P Z_N A S VSS sg13_lv_nmos w=2u l=0.13u ng=4
XM1N Z_P AN S VSS sg13_lv_nmos w=2u l=0.13u ng=4
XMLZ_P Z_P VP VDD VDD sg13_lv_pmos w=0.870u l=0.75u ng=2
XMLZ_N Z_N VP VDD VDD sg13_lv_pmos w=0.870u l=0.75u ng=2
.ends mcml_c2m_x1

* mcml_m2c_x1: MCML pair A (library levels) to full-swing CMOS Z.
* Symmetrical comparator: pair M1P/M1N on the X1 tail MT (from VN) into PMOS
* diodes MPD1/MPD2; MPM1 mirrors the A_P side current up into Y, MPM2 and the
* NMOS mirror MND/MNM the A_N side current down from Y, so Y swings rail to
* rail.  Inverters MI1 (small, keeps Y fast) and MI2 (sg13g2_inv_1 size)
* restore the edges and drive Z.  MNM is sized by size.py so that the rise
* and fall delays match.
.subckt mcml_m2c_x1 A_P A_N Z VDD VSS VN VP
XMT S VN VSS VSS sg13_lv_nmos w=1.6u l=0.5u ng=2
XM1P D1 A_P S VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
XM1N D2 A_N S VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
XMPD1 D1 D1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD2 D2 D2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPM1 Y D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMPM2 O2 D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMND O2 O2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNM Y O2 VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1
XMI1N YB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMI1P YB Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMI2N Z YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMI2P Z YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
.ends mcml_m2c_x1

* mcml_c2m_x2, mcml_c2m_x4: mcml_c2m_x1 with every finger count times the
* drive (tail current 40 / 80 uA): the MCML stage is the level-1 X2 / X4
* stage, the inverter MIN/MIP grows with the pair it drives.
.subckt mcml_c2m_x2 A Z_P Z_N VDD VSS VN VP
XMIN AN A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMIP AN A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
XMT S VN VSS VSS sg13_lv_nmos w=3.2u l=0.5u ng=4
XM1P Z_N A S VSS sg13_lv_nmos w=4u l=0.13u ng=8
XM1N Z_P AN S VSS sg13_lv_nmos w=4u l=0.13u ng=8
XMLZ_P Z_P VP VDD VDD sg13_lv_pmos w=1.740u l=0.75u ng=4
XMLZ_N Z_N VP VDD VDD sg13_lv_pmos w=1.740u l=0.75u ng=4
.ends mcml_c2m_x2

.subckt mcml_c2m_x4 A Z_P Z_N VDD VSS VN VP
XMIN AN A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4
XMIP AN A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=8
XMT S VN VSS VSS sg13_lv_nmos w=6.4u l=0.5u ng=8
XM1P Z_N A S VSS sg13_lv_nmos w=8u l=0.13u ng=16
XM1N Z_P AN S VSS sg13_lv_nmos w=8u l=0.13u ng=16
XMLZ_P Z_P VP VDD VDD sg13_lv_pmos w=3.480u l=0.75u ng=8
XMLZ_N Z_N VP VDD VDD sg13_lv_pmos w=3.480u l=0.75u ng=8
.ends mcml_c2m_x4

* mcml_m2c_x2, mcml_m2c_x4: mcml_m2c_x1 with every finger count times the
* drive (tail 40 / 80 uA, the output inverter MI2 that of sg13g2_inv_2 /
* _4); MNM's finger width is searched again at each drive.
.subckt mcml_m2c_x2 A_P A_N Z VDD VSS VN VP
XMT S VN VSS VSS sg13_lv_nmos w=3.2u l=0.5u ng=4
XM1P D1 A_P S VSS sg13_lv_nmos w=1.6u l=0.13u ng=4
XM1N D2 A_N S VSS sg13_lv_nmos w=1.6u l=0.13u ng=4
XMPD1 D1 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMPD2 D2 D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
XMPM1 Y D1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
XMPM2 O2 D2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
XMND O2 O2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
XMNM Y O2 VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=2
XMI1N YB Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMI1P YB Y VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2
XMI2N Z YB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XMI2P Z YB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=4
.ends mcml_m2c_x2

.subckt mcml_m2c_x4 A_P A_N Z VDD VSS VN VP
XMT S VN VSS VSS sg13_lv_nmos w=6.4u l=0.5u ng=8
XM1P D1 A_P S VSS sg13_lv_nmos w=3.2u l=0.13u ng=8
XM1N D2 A_N S VSS sg13_lv_nmos w=3.2u l=0.13u ng=8
XMPD1 D1 D1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
XMPD2 D2 D2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=4
XMPM1 Y D1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=8
XMPM2 O2 D2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=8
XMND O2 O2 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=4
XMNM Y O2 VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=4
XMI1N YB Y VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XMI1P YB Y VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=4
XMI2N Z YB VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XMI2P Z YB VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=8
.ends mcml_m2c_x4
