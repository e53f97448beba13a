#!/usr/bin/env bash
# Controller through the stock ORFS flow
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$project/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# start from empty stage folders
case "$work" in "$FLOW_HOME"*) echo "run.sh: the work folder must lie outside $FLOW_HOME" >&2; exit 2 ;; esac
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# run every stage to the final report
echo "# flow: ORFS at $FLOW_HOME, work in $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" finish
