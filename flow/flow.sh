#!/bin/bash
# Usage: flow/flow.sh WORK_FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME not set}"
: "${PDK_ROOT:?PDK_ROOT not set}"

case "$work/" in
  "$FLOW_HOME"/*) echo "flow.sh: the work folder must lie outside $FLOW_HOME" >&2; exit 1 ;;
esac

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" NESTLE_ROOT="$root" WORK_HOME="$work")

"${orfs[@]}" finish
"${orfs[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=corner_slack

# DRC on one thread
# The platform's deck asks for four threads, so a run-time copy asks for one. The flow's own
# LVS fails as installed and is not run.
deck="$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc"
grep -q '^threads(4)$' "$deck" || { echo "flow.sh: $deck no longer sets threads(4)" >&2; exit 1; }
sed 's/^threads(4)$/threads(1)/' "$deck" > "$work/sky130hd_one_thread.lydrc"
"${orfs[@]}" drc KLAYOUT_DRC_FILE="$work/sky130hd_one_thread.lydrc"
