#!/bin/sh
# Run the kit's KLayout LVS on one cell against its hand-written CDL.
# run_lvs.py exits 0 even when the netlists differ, so the verdict is read
# from its log. Exit 1 unless the netlists match.
# usage: scripts/lvs.sh CELL GDS CDL RUNDIR
set -eu
cell=$1 gds=$2 cdl=$3 dir=$4
rm -rf "$dir" && mkdir -p "$dir"
kit=${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2
"${PYTHON_EXE:-/opt/eda/bin/python3}" "$kit/libs.tech/klayout/tech/lvs/run_lvs.py" \
    --layout="$gds" --netlist="$cdl" --topcell="$cell" --run_dir="$dir" >"$dir/run.log" 2>&1 || true
if grep -q "Congratulations! Netlists match" "$dir/run.log" && grep -q "Status .*PASS" "$dir/run.log"; then
    echo match >"$dir/result"
    echo "lvs: $cell: match"
else
    echo mismatch >"$dir/result"
    echo "lvs: $cell: MISMATCH, see $dir/run.log" >&2
    exit 1
fi
