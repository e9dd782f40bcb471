# Stage times

From the last `make test` on this machine (8 cores). Stages that ran in parallel overlap.

| stage | seconds | exit |
|---|---|---|
| cargo-test | 1.2 | 0 |
| readback | 3.8 | 0 |
| drc-mcml_and2_x2 | 23.5 | 0 |
| drc-mcml_and2_x1 | 23.6 | 0 |
| drc-mcml_buf_x4 | 22.9 | 0 |
| drc-mcml_buf_x2 | 24.5 | 0 |
| drc-mcml_and2_x4 | 24.7 | 0 |
| drc-mcml_buf_x1 | 25.1 | 0 |
| drc-mcml_and2_x8 | 25.9 | 0 |
| drc-mcml_buf_x8 | 25.7 | 0 |
| drc-mcml_dff_x1 | 23.0 | 0 |
| drc-mcml_dff_x2 | 23.1 | 0 |
| drc-mcml_dff_x4 | 23.7 | 0 |
| drc-mcml_dlat_x2 | 23.3 | 0 |
| drc-mcml_dlat_x1 | 24.0 | 0 |
| drc-mcml_dff_x8 | 25.4 | 0 |
| drc-mcml_dlat_x4 | 25.1 | 0 |
| drc-mcml_dlat_x8 | 25.8 | 0 |
| drc-mcml_fill2 | 23.2 | 0 |
| drc-mcml_fill1 | 23.8 | 0 |
| drc-mcml_inv_x1 | 23.1 | 0 |
| drc-mcml_fill4 | 24.1 | 0 |
| drc-mcml_inv_x2 | 24.1 | 0 |
| drc-mcml_inv_x4 | 24.6 | 0 |
| drc-mcml_inv_x8 | 26.1 | 0 |
| drc-mcml_mux2_x1 | 26.7 | 0 |
| drc-mcml_mux2_x2 | 24.4 | 0 |
| drc-mcml_mux2_x4 | 24.7 | 0 |
| drc-mcml_mux2_x8 | 25.0 | 0 |
| drc-mcml_nand2_x1 | 24.6 | 0 |
| drc-mcml_nand2_x2 | 24.0 | 0 |
| drc-mcml_nand2_x4 | 24.7 | 0 |
| array | 3.0 | 0 |
| drc-mcml_nand2_x8 | 24.6 | 0 |
| drc-mcml_tap | 23.0 | 0 |
| lvs-mcml_mux2_x2 | 5.9 | 0 |
| lvs-mcml_mux2_x4 | 5.6 | 0 |
| lvs-mcml_mux2_x8 | 6.5 | 0 |
| lvs-mcml_nand2_x2 | 5.7 | 0 |
| lvs-mcml_nand2_x1 | 6.2 | 0 |
| lvs-mcml_nand2_x4 | 6.0 | 0 |
| lvs-mcml_nand2_x8 | 5.6 | 0 |
| drc-mcml_xor2_x1 | 21.9 | 0 |
| lvs-mcml_xor2_x1 | 5.6 | 0 |
| lvs-mcml_xor2_x2 | 5.5 | 0 |
| drc-mcml_xor2_x2 | 21.8 | 0 |
| lvs-mcml_xor2_x4 | 5.8 | 0 |
| drc-mcml_xor2_x4 | 22.5 | 0 |
| frame-mcml_fill2 | 2.6 | 0 |
| drc-mcml_xor2_x8 | 22.5 | 0 |
| frame-mcml_fill1 | 3.0 | 0 |
| frame-mcml_fill4 | 2.8 | 0 |
| frame-mcml_tap | 2.8 | 0 |
| lvs-mcml_xor2_x8 | 6.4 | 0 |
| storage | 3.1 | 0 |
| spice | 99.0 | 0 |
| drc-array | 106.6 | 0 |

Sum of stage times: 1161 s.
