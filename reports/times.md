# Stage times

Two runs of the README's test command, each from a clean clone of main at 8bf8733 (crates already in the local cargo cache), on the 8-core machine at the same time on disjoint cores, on 2026-12-17:

| run | cores | wall time | result | load average at the end (1, 5, 15 min) |
|---|---|---|---|---|
| `taskset -c 0,1 make -j2 test` | 2 | 1356 s (22.6 min) | pass | 1.01 1.81 3.49 |
| `taskset -c 2-7 make -j$(nproc) test` (nproc = 6 there) | 6 | 844 s (14.1 min) | pass | 3.03 4.33 5.07 |

The two shared the machine's memory and disk (the load average counts both). CI's limit is 60 minutes on 2 cores. Every simulator runs one thread a deck (`set num_threads=1`), OpenROAD with one thread (two for the block's place and route), and the kit decks start once per check (one DRC run over the library sheet with both abutment arrays, one deep LVS run; the block's DRC and LVS once each).

Below, each run's stages as `scripts/times.sh` sums them (`make times` writes the same from the last run into `build/times.md`); stages of one make run in parallel, so their seconds overlap. (The script's 'cores available' line counts the machine's cores, not the run's.)

## 2 cores

Cores available: 8; load average at the end: 0.06 1.02 2.90. Stages run in parallel under make -j, so their seconds overlap.

| stage | runs | seconds (sum) | longest | non-zero exits (a planted fault must fail) |
|---|---|---|---|---|
| drc-kit | 1 | 314.6 | 314.6 | 0 |
| block-spice | 1 | 285.0 | 285.0 | 0 |
| block-extract | 1 | 201.1 | 201.1 | 0 |
| spice | 1 | 174.1 | 174.1 | 0 |
| block-pnr | 1 | 119.5 | 119.5 | 0 |
| block-drc-kit | 1 | 86.1 | 86.1 | 0 |
| upset-ci | 4 | 73.6 | 23.7 | 0 |
| check-ss | 93 | 70.3 | 8.1 | 0 |
| sample-tt | 93 | 69.0 | 4.8 | 0 |
| sample-ss | 93 | 69.0 | 5.0 | 0 |
| check-tt | 93 | 68.4 | 6.2 | 0 |
| sample-ff | 93 | 67.9 | 5.1 | 0 |
| cargo-test | 1 | 67.5 | 67.5 | 0 |
| check-sf | 93 | 64.5 | 7.2 | 0 |
| check-fs | 93 | 58.6 | 4.3 | 0 |
| cargo-build | 1 | 57.5 | 57.5 | 0 |
| check-ff | 93 | 56.7 | 5.3 | 0 |
| extract | 94 | 48.2 | 1.6 | 0 |
| sample-fs | 93 | 41.0 | 1.3 | 0 |
| sample-sf | 93 | 40.0 | 1.0 | 0 |
| lef-gds | 1 | 31.0 | 31.0 | 0 |
| lvs-kit | 1 | 29.1 | 29.1 | 0 |
| generate | 1 | 22.8 | 22.8 | 0 |
| frame | 8 | 21.0 | 2.9 | 0 |
| fault-drc | 1 | 16.6 | 16.6 | 0 |
| block-lvs-fault | 1 | 14.9 | 14.9 | 0 |
| block-lvs-kit | 1 | 12.7 | 12.7 | 0 |
| drc-sheet | 1 | 5.5 | 5.5 | 0 |
| fault-kit-xor | 1 | 5.4 | 5.4 | 0 |
| kit-xor | 1 | 5.1 | 5.1 | 0 |
| fault-lvs | 1 | 4.7 | 4.7 | 0 |
| array | 1 | 4.1 | 4.1 | 0 |
| lef-bias | 1 | 3.2 | 3.2 | 0 |
| array-r1 | 1 | 2.9 | 2.9 | 0 |
| storage | 1 | 2.7 | 2.7 | 0 |
| readback | 1 | 2.7 | 2.7 | 0 |
| lvs-verdict | 1 | 2.4 | 2.4 | 0 |
| lvs-sheet | 1 | 2.4 | 2.4 | 0 |
| fault-storage-wire | 1 | 2.4 | 2.4 | 1 |
| fault-storage-pin | 1 | 2.4 | 2.4 | 1 |
| fault-frame | 1 | 2.4 | 2.4 | 1 |
| block-pairs | 1 | 2.2 | 2.2 | 0 |
| drc-verdict | 1 | 2.1 | 2.1 | 0 |
| block-merge | 1 | 2.0 | 2.0 | 0 |
| block-sim-swap_ck | 1 | 1.9 | 1.9 | 1 |
| block-sim-bad_pair | 1 | 1.6 | 1.6 | 1 |
| block-sim-swap_d | 1 | 1.5 | 1.5 | 1 |
| block-sim-netlist | 1 | 1.4 | 1.4 | 0 |
| bias-ff | 1 | 1.1 | 1.1 | 0 |
| liberty-fault | 1 | 1.0 | 1.0 | 1 |
| bias-ss | 1 | 1.0 | 1.0 | 0 |
| bias-sf | 1 | 0.7 | 0.7 | 0 |
| bias-tt | 1 | 0.5 | 0.5 | 0 |
| bias-fs | 1 | 0.5 | 0.5 | 0 |
| fault | 1 | 0.4 | 0.4 | 0 |
| block-synth-pemsyn_demo | 1 | 0.4 | 0.4 | 0 |
| sta | 1 | 0.3 | 0.3 | 0 |
| block-equiv-swap_d | 1 | 0.3 | 0.3 | 1 |
| block-equiv-swap_ck | 1 | 0.3 | 0.3 | 1 |
| block-synth-rtl_inversion | 1 | 0.2 | 0.2 | 0 |
| block-sim-rtl | 1 | 0.2 | 0.2 | 0 |
| block-equiv-unswap | 1 | 0.2 | 0.2 | 1 |
| block-equiv-bad_pair | 1 | 0.2 | 0.2 | 1 |
| block-equiv-equiv | 1 | 0.1 | 0.1 | 0 |

Sum of stage times: 2249 s. Wall time from the first start to the last end: 1357 s.

## 6 cores

Cores available: 8; load average at the end: 1.79 2.92 4.29. Stages run in parallel under make -j, so their seconds overlap.

| stage | runs | seconds (sum) | longest | non-zero exits (a planted fault must fail) |
|---|---|---|---|---|
| block-spice | 1 | 357.4 | 357.4 | 0 |
| drc-kit | 1 | 284.4 | 284.4 | 0 |
| block-extract | 1 | 180.7 | 180.7 | 0 |
| block-pnr | 1 | 126.7 | 126.7 | 0 |
| check-ss | 93 | 113.8 | 11.2 | 0 |
| check-sf | 93 | 102.9 | 10.3 | 0 |
| check-tt | 93 | 100.8 | 10.6 | 0 |
| check-fs | 93 | 98.1 | 7.3 | 0 |
| sample-ss | 93 | 90.5 | 5.5 | 0 |
| sample-tt | 93 | 89.7 | 5.8 | 0 |
| sample-ff | 93 | 87.8 | 5.8 | 0 |
| spice | 1 | 85.9 | 85.9 | 0 |
| check-ff | 93 | 85.3 | 5.7 | 0 |
| block-drc-kit | 1 | 82.2 | 82.2 | 0 |
| extract | 94 | 73.5 | 1.6 | 0 |
| sample-fs | 93 | 58.3 | 1.5 | 0 |
| sample-sf | 93 | 58.0 | 1.5 | 0 |
| upset-ci | 4 | 55.0 | 15.9 | 0 |
| cargo-test | 1 | 36.8 | 36.8 | 0 |
| lef-gds | 1 | 29.2 | 29.2 | 0 |
| fault-drc | 1 | 23.1 | 23.1 | 0 |
| lvs-kit | 1 | 22.8 | 22.8 | 0 |
| cargo-build | 1 | 22.5 | 22.5 | 0 |
| generate | 1 | 20.6 | 20.6 | 0 |
| frame | 8 | 18.0 | 2.5 | 0 |
| block-lvs-kit | 1 | 12.5 | 12.5 | 0 |
| block-lvs-fault | 1 | 12.0 | 12.0 | 0 |
| kit-xor | 1 | 7.8 | 7.8 | 0 |
| fault-kit-xor | 1 | 5.3 | 5.3 | 0 |
| lef-bias | 1 | 5.0 | 5.0 | 0 |
| fault-lvs | 1 | 4.9 | 4.9 | 0 |
| drc-sheet | 1 | 3.9 | 3.9 | 0 |
| array | 1 | 3.9 | 3.9 | 0 |
| array-r1 | 1 | 2.6 | 2.6 | 0 |
| storage | 1 | 2.5 | 2.5 | 0 |
| readback | 1 | 2.5 | 2.5 | 0 |
| lvs-sheet | 1 | 2.5 | 2.5 | 0 |
| fault-storage-pin | 1 | 2.3 | 2.3 | 1 |
| fault-frame | 1 | 2.3 | 2.3 | 1 |
| block-pairs | 1 | 2.3 | 2.3 | 0 |
| lvs-verdict | 1 | 2.2 | 2.2 | 0 |
| fault-storage-wire | 1 | 2.2 | 2.2 | 1 |
| block-sim-swap_d | 1 | 2.1 | 2.1 | 1 |
| block-sim-netlist | 1 | 2.1 | 2.1 | 0 |
| block-merge | 1 | 2.1 | 2.1 | 0 |
| block-sim-swap_ck | 1 | 2.0 | 2.0 | 1 |
| block-sim-bad_pair | 1 | 1.7 | 1.7 | 1 |
| drc-verdict | 1 | 1.6 | 1.6 | 0 |
| bias-tt | 1 | 1.0 | 1.0 | 0 |
| bias-ss | 1 | 1.0 | 1.0 | 0 |
| bias-sf | 1 | 1.0 | 1.0 | 0 |
| liberty-fault | 1 | 0.8 | 0.8 | 1 |
| sta | 1 | 0.7 | 0.7 | 0 |
| bias-fs | 1 | 0.7 | 0.7 | 0 |
| bias-ff | 1 | 0.6 | 0.6 | 0 |
| fault | 1 | 0.5 | 0.5 | 0 |
| block-synth-pemsyn_demo | 1 | 0.4 | 0.4 | 0 |
| block-sim-rtl | 1 | 0.4 | 0.4 | 0 |
| block-synth-rtl_inversion | 1 | 0.3 | 0.3 | 0 |
| block-equiv-swap_d | 1 | 0.3 | 0.3 | 1 |
| block-equiv-swap_ck | 1 | 0.3 | 0.3 | 1 |
| block-equiv-bad_pair | 1 | 0.3 | 0.3 | 1 |
| block-equiv-unswap | 1 | 0.2 | 0.2 | 1 |
| block-equiv-equiv | 1 | 0.2 | 0.2 | 0 |

Sum of stage times: 2401 s. Wall time from the first start to the last end: 844 s.
