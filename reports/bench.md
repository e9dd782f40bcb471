# Generation benchmark

Wall time for one `pemsyn build` of the whole library (48 cells), pinned to
one core with `taskset -c 0`, release build, 5 runs.

| cells | best (s) | all runs (s) | target |
|---|---|---|---|
| 48 | 1.119 | 1.391 1.379 1.404 1.340 1.119 | under 2 s on one core |

Machine: 8 cores visible, x86_64; measured 2026-12-16.
