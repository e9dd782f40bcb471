#!/bin/sh
# Run the kit's KLayout DRC (run_drc.py --no_density) on one cell and print
# the number of violations. Exit 1 if there is any.
# usage: scripts/drc.sh CELL GDS RUNDIR
set -eu
cell=$1 gds=$2 dir=$3
rm -rf "$dir" && mkdir -p "$dir"
kit=${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2
set +e
"${PYTHON_EXE:-/opt/eda/bin/python3}" "$kit/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$gds" --topcell="$cell" --no_density --run_dir="$dir" >"$dir/run.log" 2>&1
rc=$?
set -e
db=$(ls "$dir"/*.lyrdb 2>/dev/null | head -1)
if [ -z "$db" ]; then
    echo "drc: $cell: no report from run_drc.py (exit $rc), see $dir/run.log" >&2
    exit 1
fi
n=$(grep -c "<item>" "$db" || true)
echo "$n" >"$dir/errors"
if [ "$n" -ne 0 ] || [ "$rc" -ne 0 ]; then
    echo "drc: $cell: $n violation(s): $(grep -o "Violated rules are : .*" "$dir/run.log" | head -1)" >&2
    exit 1
fi
echo "drc: $cell: clean"
