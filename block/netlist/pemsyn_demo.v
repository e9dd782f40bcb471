// pemsyn_demo: written by the RTL-to-MCML path (docs/block.md, From RTL:
// block/synth.tcl, block/expand.py); do not edit. Cells:
//      1 mcml_bias
//      1 mcml_buf_x1
//      1 mcml_buf_x2
//     19 mcml_buf_x4
//     39 mcml_buf_x8
//      1 mcml_c2m_x2
//     11 mcml_c2m_x4
//      8 mcml_dff_x4
//     16 mcml_dff_x8
//      8 mcml_m2c_x1
//      8 mcml_mux2_x4
//     16 mcml_mux2_x8
//     19 sg13g2_dfrbpq_1
//      1 sg13g2_inv_1
// Buffered nets (load limits from the Liberty, liberty.Library.max_load):
//   core_rb_0: 2 sinks, 65.3 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_rb_1: 2 sinks, 65.3 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_rb_2: 2 sinks, 65.3 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_rb_3: 2 sinks, 65.3 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_rb_4: 2 sinks, 65.3 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_rb_5: 2 sinks, 65.3 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_rb_6: 2 sinks, 65.3 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_rb_7: 2 sinks, 65.3 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_ra_0: 2 sinks, 70.0 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_ra_1: 2 sinks, 70.0 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_ra_2: 2 sinks, 70.0 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_ra_3: 2 sinks, 70.0 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_ra_4: 2 sinks, 70.0 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_ra_5: 2 sinks, 70.0 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_ra_6: 2 sinks, 70.0 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   core_ra_7: 2 sinks, 70.0 fF > 36.6 fF the largest dff carries: 1 x mcml_buf_x4
//   sel_r: 8 sinks, 226.8 fF > 92.8 fF the largest c2m carries: 2 x mcml_buf_x8
//   lda_r: 8 sinks, 456.8 fF > 92.8 fF the largest c2m carries: 2 x mcml_buf_x8, then 4 x mcml_buf_x8
//   ldb_r: 8 sinks, 456.8 fF > 92.8 fF the largest c2m carries: 2 x mcml_buf_x8, then 4 x mcml_buf_x8
//   clk: 24 sinks, 1741.7 fF > 92.8 fF the largest c2m carries: 1 x mcml_buf_x8, then 3 x mcml_buf_x8, then 7 x mcml_buf_x8, then 19 x mcml_buf_x8
// Over the maximum transition at every load, sized for the other corners: mcml_dff_x1 (pemsyn_slow_1p08V_125C) mcml_dff_x2 (pemsyn_slow_1p08V_125C) mcml_dff_x4 (pemsyn_slow_1p08V_125C) mcml_dff_x8 (pemsyn_slow_1p08V_125C)
`timescale 1ns/1ps
module pemsyn_demo (clk, rst_n, d, lda, ldb, sel, q);
  input clk;
  input rst_n;
  input [7:0] d;
  input lda;
  input ldb;
  input sel;
  output [7:0] q;
  wire d_r_0;
  wire d_r_1;
  wire d_r_2;
  wire d_r_3;
  wire d_r_4;
  wire d_r_5;
  wire d_r_6;
  wire d_r_7;
  wire lda_r;
  wire ldb_r;
  wire n25;
  wire sel_r;
  wire y_0;
  wire y_1;
  wire y_2;
  wire y_3;
  wire y_4;
  wire y_5;
  wire y_6;
  wire y_7;
  wire clk_P, clk_N;
  wire clk_b0_P, clk_b0_N;
  wire clk_b1_P, clk_b1_N;
  wire clk_b2_P, clk_b2_N;
  wire clk_b3_P, clk_b3_N;
  wire clk_b4_P, clk_b4_N;
  wire clk_b5_P, clk_b5_N;
  wire clk_b6_P, clk_b6_N;
  wire clk_b7_P, clk_b7_N;
  wire clk_b8_P, clk_b8_N;
  wire clk_b9_P, clk_b9_N;
  wire clk_b10_P, clk_b10_N;
  wire clk_b11_P, clk_b11_N;
  wire clk_b12_P, clk_b12_N;
  wire clk_b13_P, clk_b13_N;
  wire clk_b14_P, clk_b14_N;
  wire clk_b15_P, clk_b15_N;
  wire clk_b16_P, clk_b16_N;
  wire clk_b17_P, clk_b17_N;
  wire clk_b18_P, clk_b18_N;
  wire clk_b19_P, clk_b19_N;
  wire clk_b20_P, clk_b20_N;
  wire clk_b21_P, clk_b21_N;
  wire clk_b22_P, clk_b22_N;
  wire clk_b23_P, clk_b23_N;
  wire clk_b24_P, clk_b24_N;
  wire clk_b25_P, clk_b25_N;
  wire clk_b26_P, clk_b26_N;
  wire clk_b27_P, clk_b27_N;
  wire clk_b28_P, clk_b28_N;
  wire clk_b29_P, clk_b29_N;
  wire core_ra_0_P, core_ra_0_N;
  wire core_ra_0_b0_P, core_ra_0_b0_N;
  wire core_ra_1_P, core_ra_1_N;
  wire core_ra_1_b0_P, core_ra_1_b0_N;
  wire core_ra_2_P, core_ra_2_N;
  wire core_ra_2_b0_P, core_ra_2_b0_N;
  wire core_ra_3_P, core_ra_3_N;
  wire core_ra_3_b0_P, core_ra_3_b0_N;
  wire core_ra_4_P, core_ra_4_N;
  wire core_ra_4_b0_P, core_ra_4_b0_N;
  wire core_ra_5_P, core_ra_5_N;
  wire core_ra_5_b0_P, core_ra_5_b0_N;
  wire core_ra_6_P, core_ra_6_N;
  wire core_ra_6_b0_P, core_ra_6_b0_N;
  wire core_ra_7_P, core_ra_7_N;
  wire core_ra_7_b0_P, core_ra_7_b0_N;
  wire core_rb_0_P, core_rb_0_N;
  wire core_rb_0_b0_P, core_rb_0_b0_N;
  wire core_rb_1_P, core_rb_1_N;
  wire core_rb_1_b0_P, core_rb_1_b0_N;
  wire core_rb_2_P, core_rb_2_N;
  wire core_rb_2_b0_P, core_rb_2_b0_N;
  wire core_rb_3_P, core_rb_3_N;
  wire core_rb_3_b0_P, core_rb_3_b0_N;
  wire core_rb_4_P, core_rb_4_N;
  wire core_rb_4_b0_P, core_rb_4_b0_N;
  wire core_rb_5_P, core_rb_5_N;
  wire core_rb_5_b0_P, core_rb_5_b0_N;
  wire core_rb_6_P, core_rb_6_N;
  wire core_rb_6_b0_P, core_rb_6_b0_N;
  wire core_rb_7_P, core_rb_7_N;
  wire core_rb_7_b0_P, core_rb_7_b0_N;
  wire d_r_0_P, d_r_0_N;
  wire d_r_1_P, d_r_1_N;
  wire d_r_2_P, d_r_2_N;
  wire d_r_3_P, d_r_3_N;
  wire d_r_4_P, d_r_4_N;
  wire d_r_5_P, d_r_5_N;
  wire d_r_6_P, d_r_6_N;
  wire d_r_7_P, d_r_7_N;
  wire lda_r_P, lda_r_N;
  wire lda_r_b0_P, lda_r_b0_N;
  wire lda_r_b1_P, lda_r_b1_N;
  wire lda_r_b2_P, lda_r_b2_N;
  wire lda_r_b3_P, lda_r_b3_N;
  wire lda_r_b4_P, lda_r_b4_N;
  wire lda_r_b5_P, lda_r_b5_N;
  wire ldb_r_P, ldb_r_N;
  wire ldb_r_b0_P, ldb_r_b0_N;
  wire ldb_r_b1_P, ldb_r_b1_N;
  wire ldb_r_b2_P, ldb_r_b2_N;
  wire ldb_r_b3_P, ldb_r_b3_N;
  wire ldb_r_b4_P, ldb_r_b4_N;
  wire ldb_r_b5_P, ldb_r_b5_N;
  wire n1_P, n1_N;
  wire n2_P, n2_N;
  wire n3_P, n3_N;
  wire n4_P, n4_N;
  wire n5_P, n5_N;
  wire n6_P, n6_N;
  wire n7_P, n7_N;
  wire n8_P, n8_N;
  wire n9_P, n9_N;
  wire n10_P, n10_N;
  wire n11_P, n11_N;
  wire n12_P, n12_N;
  wire n13_P, n13_N;
  wire n14_P, n14_N;
  wire n15_P, n15_N;
  wire n16_P, n16_N;
  wire n17_P, n17_N;
  wire n18_P, n18_N;
  wire n19_P, n19_N;
  wire n20_P, n20_N;
  wire n21_P, n21_N;
  wire n22_P, n22_N;
  wire n23_P, n23_N;
  wire n24_P, n24_N;
  wire sel_r_P, sel_r_N;
  wire sel_r_b0_P, sel_r_b0_N;
  wire sel_r_b1_P, sel_r_b1_N;
  wire y_0_P, y_0_N;
  wire y_1_P, y_1_N;
  wire y_2_P, y_2_N;
  wire y_3_P, y_3_N;
  wire y_4_P, y_4_N;
  wire y_5_P, y_5_N;
  wire y_6_P, y_6_N;
  wire y_7_P, y_7_N;
  mcml_bias bias ();
  mcml_c2m_x2 c2m_clk (.A(clk), .Z_P(clk_P), .Z_N(clk_N));
  mcml_c2m_x4 c2m_d_r_0 (.A(d_r_0), .Z_P(d_r_0_P), .Z_N(d_r_0_N));
  mcml_c2m_x4 c2m_d_r_1 (.A(d_r_1), .Z_P(d_r_1_P), .Z_N(d_r_1_N));
  mcml_c2m_x4 c2m_d_r_2 (.A(d_r_2), .Z_P(d_r_2_P), .Z_N(d_r_2_N));
  mcml_c2m_x4 c2m_d_r_3 (.A(d_r_3), .Z_P(d_r_3_P), .Z_N(d_r_3_N));
  mcml_c2m_x4 c2m_d_r_4 (.A(d_r_4), .Z_P(d_r_4_P), .Z_N(d_r_4_N));
  mcml_c2m_x4 c2m_d_r_5 (.A(d_r_5), .Z_P(d_r_5_P), .Z_N(d_r_5_N));
  mcml_c2m_x4 c2m_d_r_6 (.A(d_r_6), .Z_P(d_r_6_P), .Z_N(d_r_6_N));
  mcml_c2m_x4 c2m_d_r_7 (.A(d_r_7), .Z_P(d_r_7_P), .Z_N(d_r_7_N));
  mcml_c2m_x4 c2m_lda_r (.A(lda_r), .Z_P(lda_r_P), .Z_N(lda_r_N));
  mcml_c2m_x4 c2m_ldb_r (.A(ldb_r), .Z_P(ldb_r_P), .Z_N(ldb_r_N));
  mcml_c2m_x4 c2m_sel_r (.A(sel_r), .Z_P(sel_r_P), .Z_N(sel_r_N));
  mcml_m2c_x1 m2c_y_0 (.A_P(y_0_P), .A_N(y_0_N), .Z(y_0));
  mcml_m2c_x1 m2c_y_1 (.A_P(y_1_P), .A_N(y_1_N), .Z(y_1));
  mcml_m2c_x1 m2c_y_2 (.A_P(y_2_P), .A_N(y_2_N), .Z(y_2));
  mcml_m2c_x1 m2c_y_3 (.A_P(y_3_P), .A_N(y_3_N), .Z(y_3));
  mcml_m2c_x1 m2c_y_4 (.A_P(y_4_P), .A_N(y_4_N), .Z(y_4));
  mcml_m2c_x1 m2c_y_5 (.A_P(y_5_P), .A_N(y_5_N), .Z(y_5));
  mcml_m2c_x1 m2c_y_6 (.A_P(y_6_P), .A_N(y_6_N), .Z(y_6));
  mcml_m2c_x1 m2c_y_7 (.A_P(y_7_P), .A_N(y_7_N), .Z(y_7));
  mcml_buf_x8 buf_clk_b0 (.A_P(clk_P), .A_N(clk_N), .Z_P(clk_b0_P), .Z_N(clk_b0_N));
  mcml_buf_x8 buf_clk_b1 (.A_P(clk_b0_P), .A_N(clk_b0_N), .Z_P(clk_b1_P), .Z_N(clk_b1_N));
  mcml_buf_x8 buf_clk_b2 (.A_P(clk_b0_P), .A_N(clk_b0_N), .Z_P(clk_b2_P), .Z_N(clk_b2_N));
  mcml_buf_x1 buf_clk_b3 (.A_P(clk_b0_P), .A_N(clk_b0_N), .Z_P(clk_b3_P), .Z_N(clk_b3_N));
  mcml_buf_x8 buf_clk_b4 (.A_P(clk_b1_P), .A_N(clk_b1_N), .Z_P(clk_b4_P), .Z_N(clk_b4_N));
  mcml_buf_x8 buf_clk_b5 (.A_P(clk_b1_P), .A_N(clk_b1_N), .Z_P(clk_b5_P), .Z_N(clk_b5_N));
  mcml_buf_x8 buf_clk_b6 (.A_P(clk_b1_P), .A_N(clk_b1_N), .Z_P(clk_b6_P), .Z_N(clk_b6_N));
  mcml_buf_x8 buf_clk_b7 (.A_P(clk_b2_P), .A_N(clk_b2_N), .Z_P(clk_b7_P), .Z_N(clk_b7_N));
  mcml_buf_x8 buf_clk_b8 (.A_P(clk_b2_P), .A_N(clk_b2_N), .Z_P(clk_b8_P), .Z_N(clk_b8_N));
  mcml_buf_x8 buf_clk_b9 (.A_P(clk_b2_P), .A_N(clk_b2_N), .Z_P(clk_b9_P), .Z_N(clk_b9_N));
  mcml_buf_x2 buf_clk_b10 (.A_P(clk_b3_P), .A_N(clk_b3_N), .Z_P(clk_b10_P), .Z_N(clk_b10_N));
  mcml_buf_x8 buf_clk_b11 (.A_P(clk_b4_P), .A_N(clk_b4_N), .Z_P(clk_b11_P), .Z_N(clk_b11_N));
  mcml_buf_x8 buf_clk_b12 (.A_P(clk_b4_P), .A_N(clk_b4_N), .Z_P(clk_b12_P), .Z_N(clk_b12_N));
  mcml_buf_x8 buf_clk_b13 (.A_P(clk_b4_P), .A_N(clk_b4_N), .Z_P(clk_b13_P), .Z_N(clk_b13_N));
  mcml_buf_x8 buf_clk_b14 (.A_P(clk_b5_P), .A_N(clk_b5_N), .Z_P(clk_b14_P), .Z_N(clk_b14_N));
  mcml_buf_x8 buf_clk_b15 (.A_P(clk_b5_P), .A_N(clk_b5_N), .Z_P(clk_b15_P), .Z_N(clk_b15_N));
  mcml_buf_x8 buf_clk_b16 (.A_P(clk_b5_P), .A_N(clk_b5_N), .Z_P(clk_b16_P), .Z_N(clk_b16_N));
  mcml_buf_x8 buf_clk_b17 (.A_P(clk_b6_P), .A_N(clk_b6_N), .Z_P(clk_b17_P), .Z_N(clk_b17_N));
  mcml_buf_x8 buf_clk_b18 (.A_P(clk_b6_P), .A_N(clk_b6_N), .Z_P(clk_b18_P), .Z_N(clk_b18_N));
  mcml_buf_x8 buf_clk_b19 (.A_P(clk_b6_P), .A_N(clk_b6_N), .Z_P(clk_b19_P), .Z_N(clk_b19_N));
  mcml_buf_x8 buf_clk_b20 (.A_P(clk_b7_P), .A_N(clk_b7_N), .Z_P(clk_b20_P), .Z_N(clk_b20_N));
  mcml_buf_x8 buf_clk_b21 (.A_P(clk_b7_P), .A_N(clk_b7_N), .Z_P(clk_b21_P), .Z_N(clk_b21_N));
  mcml_buf_x8 buf_clk_b22 (.A_P(clk_b7_P), .A_N(clk_b7_N), .Z_P(clk_b22_P), .Z_N(clk_b22_N));
  mcml_buf_x8 buf_clk_b23 (.A_P(clk_b8_P), .A_N(clk_b8_N), .Z_P(clk_b23_P), .Z_N(clk_b23_N));
  mcml_buf_x8 buf_clk_b24 (.A_P(clk_b8_P), .A_N(clk_b8_N), .Z_P(clk_b24_P), .Z_N(clk_b24_N));
  mcml_buf_x8 buf_clk_b25 (.A_P(clk_b8_P), .A_N(clk_b8_N), .Z_P(clk_b25_P), .Z_N(clk_b25_N));
  mcml_buf_x8 buf_clk_b26 (.A_P(clk_b9_P), .A_N(clk_b9_N), .Z_P(clk_b26_P), .Z_N(clk_b26_N));
  mcml_buf_x8 buf_clk_b27 (.A_P(clk_b9_P), .A_N(clk_b9_N), .Z_P(clk_b27_P), .Z_N(clk_b27_N));
  mcml_buf_x8 buf_clk_b28 (.A_P(clk_b9_P), .A_N(clk_b9_N), .Z_P(clk_b28_P), .Z_N(clk_b28_N));
  mcml_buf_x4 buf_clk_b29 (.A_P(clk_b10_P), .A_N(clk_b10_N), .Z_P(clk_b29_P), .Z_N(clk_b29_N));
  mcml_buf_x4 buf_core_ra_0_b0 (.A_P(core_ra_0_P), .A_N(core_ra_0_N), .Z_P(core_ra_0_b0_P), .Z_N(core_ra_0_b0_N));
  mcml_buf_x4 buf_core_ra_1_b0 (.A_P(core_ra_1_P), .A_N(core_ra_1_N), .Z_P(core_ra_1_b0_P), .Z_N(core_ra_1_b0_N));
  mcml_buf_x4 buf_core_ra_2_b0 (.A_P(core_ra_2_P), .A_N(core_ra_2_N), .Z_P(core_ra_2_b0_P), .Z_N(core_ra_2_b0_N));
  mcml_buf_x4 buf_core_ra_3_b0 (.A_P(core_ra_3_P), .A_N(core_ra_3_N), .Z_P(core_ra_3_b0_P), .Z_N(core_ra_3_b0_N));
  mcml_buf_x4 buf_core_ra_4_b0 (.A_P(core_ra_4_P), .A_N(core_ra_4_N), .Z_P(core_ra_4_b0_P), .Z_N(core_ra_4_b0_N));
  mcml_buf_x4 buf_core_ra_5_b0 (.A_P(core_ra_5_P), .A_N(core_ra_5_N), .Z_P(core_ra_5_b0_P), .Z_N(core_ra_5_b0_N));
  mcml_buf_x4 buf_core_ra_6_b0 (.A_P(core_ra_6_P), .A_N(core_ra_6_N), .Z_P(core_ra_6_b0_P), .Z_N(core_ra_6_b0_N));
  mcml_buf_x4 buf_core_ra_7_b0 (.A_P(core_ra_7_P), .A_N(core_ra_7_N), .Z_P(core_ra_7_b0_P), .Z_N(core_ra_7_b0_N));
  mcml_buf_x4 buf_core_rb_0_b0 (.A_P(core_rb_0_P), .A_N(core_rb_0_N), .Z_P(core_rb_0_b0_P), .Z_N(core_rb_0_b0_N));
  mcml_buf_x4 buf_core_rb_1_b0 (.A_P(core_rb_1_P), .A_N(core_rb_1_N), .Z_P(core_rb_1_b0_P), .Z_N(core_rb_1_b0_N));
  mcml_buf_x4 buf_core_rb_2_b0 (.A_P(core_rb_2_P), .A_N(core_rb_2_N), .Z_P(core_rb_2_b0_P), .Z_N(core_rb_2_b0_N));
  mcml_buf_x4 buf_core_rb_3_b0 (.A_P(core_rb_3_P), .A_N(core_rb_3_N), .Z_P(core_rb_3_b0_P), .Z_N(core_rb_3_b0_N));
  mcml_buf_x4 buf_core_rb_4_b0 (.A_P(core_rb_4_P), .A_N(core_rb_4_N), .Z_P(core_rb_4_b0_P), .Z_N(core_rb_4_b0_N));
  mcml_buf_x4 buf_core_rb_5_b0 (.A_P(core_rb_5_P), .A_N(core_rb_5_N), .Z_P(core_rb_5_b0_P), .Z_N(core_rb_5_b0_N));
  mcml_buf_x4 buf_core_rb_6_b0 (.A_P(core_rb_6_P), .A_N(core_rb_6_N), .Z_P(core_rb_6_b0_P), .Z_N(core_rb_6_b0_N));
  mcml_buf_x4 buf_core_rb_7_b0 (.A_P(core_rb_7_P), .A_N(core_rb_7_N), .Z_P(core_rb_7_b0_P), .Z_N(core_rb_7_b0_N));
  mcml_buf_x8 buf_lda_r_b0 (.A_P(lda_r_P), .A_N(lda_r_N), .Z_P(lda_r_b0_P), .Z_N(lda_r_b0_N));
  mcml_buf_x4 buf_lda_r_b1 (.A_P(lda_r_P), .A_N(lda_r_N), .Z_P(lda_r_b1_P), .Z_N(lda_r_b1_N));
  mcml_buf_x8 buf_lda_r_b2 (.A_P(lda_r_b0_P), .A_N(lda_r_b0_N), .Z_P(lda_r_b2_P), .Z_N(lda_r_b2_N));
  mcml_buf_x8 buf_lda_r_b3 (.A_P(lda_r_b0_P), .A_N(lda_r_b0_N), .Z_P(lda_r_b3_P), .Z_N(lda_r_b3_N));
  mcml_buf_x8 buf_lda_r_b4 (.A_P(lda_r_b0_P), .A_N(lda_r_b0_N), .Z_P(lda_r_b4_P), .Z_N(lda_r_b4_N));
  mcml_buf_x8 buf_lda_r_b5 (.A_P(lda_r_b1_P), .A_N(lda_r_b1_N), .Z_P(lda_r_b5_P), .Z_N(lda_r_b5_N));
  mcml_buf_x8 buf_ldb_r_b0 (.A_P(ldb_r_P), .A_N(ldb_r_N), .Z_P(ldb_r_b0_P), .Z_N(ldb_r_b0_N));
  mcml_buf_x4 buf_ldb_r_b1 (.A_P(ldb_r_P), .A_N(ldb_r_N), .Z_P(ldb_r_b1_P), .Z_N(ldb_r_b1_N));
  mcml_buf_x8 buf_ldb_r_b2 (.A_P(ldb_r_b0_P), .A_N(ldb_r_b0_N), .Z_P(ldb_r_b2_P), .Z_N(ldb_r_b2_N));
  mcml_buf_x8 buf_ldb_r_b3 (.A_P(ldb_r_b0_P), .A_N(ldb_r_b0_N), .Z_P(ldb_r_b3_P), .Z_N(ldb_r_b3_N));
  mcml_buf_x8 buf_ldb_r_b4 (.A_P(ldb_r_b0_P), .A_N(ldb_r_b0_N), .Z_P(ldb_r_b4_P), .Z_N(ldb_r_b4_N));
  mcml_buf_x8 buf_ldb_r_b5 (.A_P(ldb_r_b1_P), .A_N(ldb_r_b1_N), .Z_P(ldb_r_b5_P), .Z_N(ldb_r_b5_N));
  mcml_buf_x8 buf_sel_r_b0 (.A_P(sel_r_P), .A_N(sel_r_N), .Z_P(sel_r_b0_P), .Z_N(sel_r_b0_N));
  mcml_buf_x8 buf_sel_r_b1 (.A_P(sel_r_P), .A_N(sel_r_N), .Z_P(sel_r_b1_P), .Z_N(sel_r_b1_N));
  mcml_dff_x8 u_core_ra_0 (.D_P(n15_P), .D_N(n15_N), .CK_P(clk_b11_P), .CK_N(clk_b11_N), .Q_P(core_ra_0_P), .Q_N(core_ra_0_N));
  mcml_dff_x8 u_core_ra_1 (.D_P(n14_P), .D_N(n14_N), .CK_P(clk_b12_P), .CK_N(clk_b12_N), .Q_P(core_ra_1_P), .Q_N(core_ra_1_N));
  mcml_dff_x8 u_core_ra_2 (.D_P(n13_P), .D_N(n13_N), .CK_P(clk_b13_P), .CK_N(clk_b13_N), .Q_P(core_ra_2_P), .Q_N(core_ra_2_N));
  mcml_dff_x8 u_core_ra_3 (.D_P(n12_P), .D_N(n12_N), .CK_P(clk_b14_P), .CK_N(clk_b14_N), .Q_P(core_ra_3_P), .Q_N(core_ra_3_N));
  mcml_dff_x8 u_core_ra_4 (.D_P(n11_P), .D_N(n11_N), .CK_P(clk_b15_P), .CK_N(clk_b15_N), .Q_P(core_ra_4_P), .Q_N(core_ra_4_N));
  mcml_dff_x8 u_core_ra_5 (.D_P(n10_P), .D_N(n10_N), .CK_P(clk_b16_P), .CK_N(clk_b16_N), .Q_P(core_ra_5_P), .Q_N(core_ra_5_N));
  mcml_dff_x8 u_core_ra_6 (.D_P(n9_P), .D_N(n9_N), .CK_P(clk_b17_P), .CK_N(clk_b17_N), .Q_P(core_ra_6_P), .Q_N(core_ra_6_N));
  mcml_dff_x8 u_core_ra_7 (.D_P(n23_P), .D_N(n23_N), .CK_P(clk_b18_P), .CK_N(clk_b18_N), .Q_P(core_ra_7_P), .Q_N(core_ra_7_N));
  mcml_dff_x8 u_core_rb_0 (.D_P(n22_P), .D_N(n22_N), .CK_P(clk_b19_P), .CK_N(clk_b19_N), .Q_P(core_rb_0_P), .Q_N(core_rb_0_N));
  mcml_dff_x8 u_core_rb_1 (.D_P(n21_P), .D_N(n21_N), .CK_P(clk_b20_P), .CK_N(clk_b20_N), .Q_P(core_rb_1_P), .Q_N(core_rb_1_N));
  mcml_dff_x8 u_core_rb_2 (.D_P(n20_P), .D_N(n20_N), .CK_P(clk_b21_P), .CK_N(clk_b21_N), .Q_P(core_rb_2_P), .Q_N(core_rb_2_N));
  mcml_dff_x8 u_core_rb_3 (.D_P(n19_P), .D_N(n19_N), .CK_P(clk_b22_P), .CK_N(clk_b22_N), .Q_P(core_rb_3_P), .Q_N(core_rb_3_N));
  mcml_dff_x8 u_core_rb_4 (.D_P(n18_P), .D_N(n18_N), .CK_P(clk_b23_P), .CK_N(clk_b23_N), .Q_P(core_rb_4_P), .Q_N(core_rb_4_N));
  mcml_dff_x8 u_core_rb_5 (.D_P(n17_P), .D_N(n17_N), .CK_P(clk_b24_P), .CK_N(clk_b24_N), .Q_P(core_rb_5_P), .Q_N(core_rb_5_N));
  mcml_dff_x8 u_core_rb_6 (.D_P(n16_P), .D_N(n16_N), .CK_P(clk_b25_P), .CK_N(clk_b25_N), .Q_P(core_rb_6_P), .Q_N(core_rb_6_N));
  mcml_dff_x8 u_core_rb_7 (.D_P(n24_P), .D_N(n24_N), .CK_P(clk_b26_P), .CK_N(clk_b26_N), .Q_P(core_rb_7_P), .Q_N(core_rb_7_N));
  mcml_mux2_x4 u_n1 (.A_P(core_ra_5_b0_P), .A_N(core_ra_5_b0_N), .B_P(core_rb_5_b0_P), .B_N(core_rb_5_b0_N), .S_P(sel_r_b0_P), .S_N(sel_r_b0_N), .Z_P(n1_P), .Z_N(n1_N));
  mcml_mux2_x4 u_n2 (.A_P(core_ra_4_b0_P), .A_N(core_ra_4_b0_N), .B_P(core_rb_4_b0_P), .B_N(core_rb_4_b0_N), .S_P(sel_r_b0_P), .S_N(sel_r_b0_N), .Z_P(n2_P), .Z_N(n2_N));
  mcml_mux2_x4 u_n3 (.A_P(core_ra_3_b0_P), .A_N(core_ra_3_b0_N), .B_P(core_rb_3_b0_P), .B_N(core_rb_3_b0_N), .S_P(sel_r_b0_P), .S_N(sel_r_b0_N), .Z_P(n3_P), .Z_N(n3_N));
  mcml_mux2_x4 u_n4 (.A_P(core_ra_2_b0_P), .A_N(core_ra_2_b0_N), .B_P(core_rb_2_b0_P), .B_N(core_rb_2_b0_N), .S_P(sel_r_b0_P), .S_N(sel_r_b0_N), .Z_P(n4_P), .Z_N(n4_N));
  mcml_mux2_x4 u_n5 (.A_P(core_ra_1_b0_P), .A_N(core_ra_1_b0_N), .B_P(core_rb_1_b0_P), .B_N(core_rb_1_b0_N), .S_P(sel_r_b0_P), .S_N(sel_r_b0_N), .Z_P(n5_P), .Z_N(n5_N));
  mcml_mux2_x4 u_n6 (.A_P(core_ra_0_b0_P), .A_N(core_ra_0_b0_N), .B_P(core_rb_0_b0_P), .B_N(core_rb_0_b0_N), .S_P(sel_r_b1_P), .S_N(sel_r_b1_N), .Z_P(n6_P), .Z_N(n6_N));
  mcml_mux2_x4 u_n7 (.A_P(core_ra_7_b0_P), .A_N(core_ra_7_b0_N), .B_P(core_rb_7_b0_P), .B_N(core_rb_7_b0_N), .S_P(sel_r_b1_P), .S_N(sel_r_b1_N), .Z_P(n7_P), .Z_N(n7_N));
  mcml_mux2_x4 u_n8 (.A_P(core_ra_6_b0_P), .A_N(core_ra_6_b0_N), .B_P(core_rb_6_b0_P), .B_N(core_rb_6_b0_N), .S_P(sel_r_b1_P), .S_N(sel_r_b1_N), .Z_P(n8_P), .Z_N(n8_N));
  mcml_mux2_x8 u_n9 (.A_P(core_ra_6_b0_P), .A_N(core_ra_6_b0_N), .B_P(d_r_6_P), .B_N(d_r_6_N), .S_P(lda_r_b2_P), .S_N(lda_r_b2_N), .Z_P(n9_P), .Z_N(n9_N));
  mcml_mux2_x8 u_n10 (.A_P(core_ra_5_b0_P), .A_N(core_ra_5_b0_N), .B_P(d_r_5_P), .B_N(d_r_5_N), .S_P(lda_r_b2_P), .S_N(lda_r_b2_N), .Z_P(n10_P), .Z_N(n10_N));
  mcml_mux2_x8 u_n11 (.A_P(core_ra_4_b0_P), .A_N(core_ra_4_b0_N), .B_P(d_r_4_P), .B_N(d_r_4_N), .S_P(lda_r_b3_P), .S_N(lda_r_b3_N), .Z_P(n11_P), .Z_N(n11_N));
  mcml_mux2_x8 u_n12 (.A_P(core_ra_3_b0_P), .A_N(core_ra_3_b0_N), .B_P(d_r_3_P), .B_N(d_r_3_N), .S_P(lda_r_b3_P), .S_N(lda_r_b3_N), .Z_P(n12_P), .Z_N(n12_N));
  mcml_mux2_x8 u_n13 (.A_P(core_ra_2_b0_P), .A_N(core_ra_2_b0_N), .B_P(d_r_2_P), .B_N(d_r_2_N), .S_P(lda_r_b4_P), .S_N(lda_r_b4_N), .Z_P(n13_P), .Z_N(n13_N));
  mcml_mux2_x8 u_n14 (.A_P(core_ra_1_b0_P), .A_N(core_ra_1_b0_N), .B_P(d_r_1_P), .B_N(d_r_1_N), .S_P(lda_r_b4_P), .S_N(lda_r_b4_N), .Z_P(n14_P), .Z_N(n14_N));
  mcml_mux2_x8 u_n15 (.A_P(core_ra_0_b0_P), .A_N(core_ra_0_b0_N), .B_P(d_r_0_P), .B_N(d_r_0_N), .S_P(lda_r_b5_P), .S_N(lda_r_b5_N), .Z_P(n15_P), .Z_N(n15_N));
  mcml_mux2_x8 u_n16 (.A_P(core_rb_6_b0_P), .A_N(core_rb_6_b0_N), .B_P(d_r_6_P), .B_N(d_r_6_N), .S_P(ldb_r_b2_P), .S_N(ldb_r_b2_N), .Z_P(n16_P), .Z_N(n16_N));
  mcml_mux2_x8 u_n17 (.A_P(core_rb_5_b0_P), .A_N(core_rb_5_b0_N), .B_P(d_r_5_P), .B_N(d_r_5_N), .S_P(ldb_r_b2_P), .S_N(ldb_r_b2_N), .Z_P(n17_P), .Z_N(n17_N));
  mcml_mux2_x8 u_n18 (.A_P(core_rb_4_b0_P), .A_N(core_rb_4_b0_N), .B_P(d_r_4_P), .B_N(d_r_4_N), .S_P(ldb_r_b3_P), .S_N(ldb_r_b3_N), .Z_P(n18_P), .Z_N(n18_N));
  mcml_mux2_x8 u_n19 (.A_P(core_rb_3_b0_P), .A_N(core_rb_3_b0_N), .B_P(d_r_3_P), .B_N(d_r_3_N), .S_P(ldb_r_b3_P), .S_N(ldb_r_b3_N), .Z_P(n19_P), .Z_N(n19_N));
  mcml_mux2_x8 u_n20 (.A_P(core_rb_2_b0_P), .A_N(core_rb_2_b0_N), .B_P(d_r_2_P), .B_N(d_r_2_N), .S_P(ldb_r_b4_P), .S_N(ldb_r_b4_N), .Z_P(n20_P), .Z_N(n20_N));
  mcml_mux2_x8 u_n21 (.A_P(core_rb_1_b0_P), .A_N(core_rb_1_b0_N), .B_P(d_r_1_P), .B_N(d_r_1_N), .S_P(ldb_r_b4_P), .S_N(ldb_r_b4_N), .Z_P(n21_P), .Z_N(n21_N));
  mcml_mux2_x8 u_n22 (.A_P(core_rb_0_b0_P), .A_N(core_rb_0_b0_N), .B_P(d_r_0_P), .B_N(d_r_0_N), .S_P(ldb_r_b5_P), .S_N(ldb_r_b5_N), .Z_P(n22_P), .Z_N(n22_N));
  mcml_mux2_x8 u_n23 (.A_P(core_ra_7_b0_P), .A_N(core_ra_7_b0_N), .B_P(d_r_7_P), .B_N(d_r_7_N), .S_P(lda_r_b5_P), .S_N(lda_r_b5_N), .Z_P(n23_P), .Z_N(n23_N));
  mcml_mux2_x8 u_n24 (.A_P(core_rb_7_b0_P), .A_N(core_rb_7_b0_N), .B_P(d_r_7_P), .B_N(d_r_7_N), .S_P(ldb_r_b5_P), .S_N(ldb_r_b5_N), .Z_P(n24_P), .Z_N(n24_N));
  mcml_dff_x4 u_y_0 (.D_P(n6_P), .D_N(n6_N), .CK_P(clk_b26_P), .CK_N(clk_b26_N), .Q_P(y_0_P), .Q_N(y_0_N));
  mcml_dff_x4 u_y_1 (.D_P(n5_P), .D_N(n5_N), .CK_P(clk_b27_P), .CK_N(clk_b27_N), .Q_P(y_1_P), .Q_N(y_1_N));
  mcml_dff_x4 u_y_2 (.D_P(n4_P), .D_N(n4_N), .CK_P(clk_b27_P), .CK_N(clk_b27_N), .Q_P(y_2_P), .Q_N(y_2_N));
  mcml_dff_x4 u_y_3 (.D_P(n3_P), .D_N(n3_N), .CK_P(clk_b27_P), .CK_N(clk_b27_N), .Q_P(y_3_P), .Q_N(y_3_N));
  mcml_dff_x4 u_y_4 (.D_P(n2_P), .D_N(n2_N), .CK_P(clk_b28_P), .CK_N(clk_b28_N), .Q_P(y_4_P), .Q_N(y_4_N));
  mcml_dff_x4 u_y_5 (.D_P(n1_P), .D_N(n1_N), .CK_P(clk_b28_P), .CK_N(clk_b28_N), .Q_P(y_5_P), .Q_N(y_5_N));
  mcml_dff_x4 u_y_6 (.D_P(n8_P), .D_N(n8_N), .CK_P(clk_b28_P), .CK_N(clk_b28_N), .Q_P(y_6_P), .Q_N(y_6_N));
  mcml_dff_x4 u_y_7 (.D_P(n7_P), .D_N(n7_N), .CK_P(clk_b29_P), .CK_N(clk_b29_N), .Q_P(y_7_P), .Q_N(y_7_N));
  sg13g2_dfrbpq_1 k_d_r_0 (.CLK(n25), .D(d[0]), .Q(d_r_0), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_d_r_1 (.CLK(n25), .D(d[1]), .Q(d_r_1), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_d_r_2 (.CLK(n25), .D(d[2]), .Q(d_r_2), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_d_r_3 (.CLK(n25), .D(d[3]), .Q(d_r_3), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_d_r_4 (.CLK(n25), .D(d[4]), .Q(d_r_4), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_d_r_5 (.CLK(n25), .D(d[5]), .Q(d_r_5), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_d_r_6 (.CLK(n25), .D(d[6]), .Q(d_r_6), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_d_r_7 (.CLK(n25), .D(d[7]), .Q(d_r_7), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_lda_r (.CLK(n25), .D(lda), .Q(lda_r), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_ldb_r (.CLK(n25), .D(ldb), .Q(ldb_r), .RESET_B(rst_n));
  sg13g2_inv_1 k_n25 (.A(clk), .Y(n25));
  sg13g2_dfrbpq_1 k_q_0 (.CLK(clk), .D(y_0), .Q(q[0]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_q_1 (.CLK(clk), .D(y_1), .Q(q[1]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_q_2 (.CLK(clk), .D(y_2), .Q(q[2]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_q_3 (.CLK(clk), .D(y_3), .Q(q[3]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_q_4 (.CLK(clk), .D(y_4), .Q(q[4]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_q_5 (.CLK(clk), .D(y_5), .Q(q[5]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_q_6 (.CLK(clk), .D(y_6), .Q(q[6]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_q_7 (.CLK(clk), .D(y_7), .Q(q[7]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 k_sel_r (.CLK(n25), .D(sel), .Q(sel_r), .RESET_B(rst_n));
endmodule
