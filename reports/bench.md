# Generation benchmark

Wall time for one `pemsyn build` of the whole library (36 cells), pinned to
one core with `taskset -c 0`, release build, 5 runs.

| cells | best (s) | all runs (s) | target |
|---|---|---|---|
| 36 | 1.051 | 1.056 1.051 1.135 1.231 1.231 | under 2 s on one core |

Machine: 8 cores visible, x86_64; measured 2026-12-16.
