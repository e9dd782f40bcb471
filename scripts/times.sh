#!/bin/sh
# Summarise build/times.tsv (stage, seconds, exit) as Markdown.
set -eu
echo "# Stage times"
echo
echo "From the last \`make test\` on this machine ($(nproc) cores). Stages that ran in parallel overlap."
echo
echo "| stage | seconds | exit |"
echo "|---|---|---|"
awk -F'\t' '{printf "| %s | %s | %s |\n", $1, $2, $3}' "$1"
awk -F'\t' '{s += $2} END {printf "\nSum of stage times: %.0f s.\n", s}' "$1"
