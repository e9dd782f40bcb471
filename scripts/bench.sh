#!/bin/sh
# Wall time to generate every cell, as Markdown. A benchmark, not a test:
# it measures and reports, it does not pass or fail on time.
# usage: scripts/bench.sh SIZES DESCRIPTION...
set -eu
sizes=$1; shift
out=$(mktemp -d)
runs=5
best=""
for i in $(seq $runs); do
    t0=$(date +%s.%N)
    taskset -c 0 target/release/pemsyn build --out "$out/$i" --sizes "$sizes" "$@" >/dev/null
    t1=$(date +%s.%N)
    t=$(awk "BEGIN{printf \"%.3f\", $t1 - $t0}")
    all="${all:-}$t "
    best=$(awk "BEGIN{b=\"$best\"; if (b == \"\" || $t < b) print $t; else print b}")
done
rm -rf "$out"
cells=$(target/release/pemsyn list "$@" | wc -l)
cat <<MD
# Generation benchmark

Wall time for one \`pemsyn build\` of the whole library ($cells cells from $# descriptions), pinned to
one core with \`taskset -c 0\`, release build, $runs runs.

| cells | best (s) | all runs (s) | target |
|---|---|---|---|
| $cells | $best | $all| under 2 s on one core |

Machine: $(nproc) cores visible, $(uname -m); measured $(date -u +%Y-%m-%d).
MD
