#!/bin/sh
# Run a command and append "STAGE<TAB>seconds<TAB>exit" to build/times.tsv.
# usage: scripts/timed.sh STAGE COMMAND...
stage=$1; shift
mkdir -p build
t0=$(date +%s.%N)
"$@"
rc=$?
t1=$(date +%s.%N)
printf "%s\t%s\t%s\n" "$stage" "$(awk "BEGIN{printf \"%.1f\", $t1 - $t0}")" "$rc" >>build/times.tsv
exit $rc
