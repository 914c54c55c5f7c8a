#!/usr/bin/env bash
# ==============================================================================
# run.sh   Stock OpenROAD flow on the sinc3 decimator
# ==============================================================================
set -euo pipefail

: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

# ------------------------------------------------------------------------------
# Fresh work folder
# ------------------------------------------------------------------------------

# ORFS tracks the RTL but not its own settings, so every run starts empty.
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work" in
  "$FLOW_HOME"|"$FLOW_HOME"/*) echo "run.sh: work folder $work lies inside FLOW_HOME" >&2; exit 1 ;;
esac
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# The flow's own output goes to a log, because stdout carries only figures.
log=$work/flow.log
start=$(date +%s)
if ! make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES=2 \
    finish > "$log" 2>&1; then
  echo "run.sh: the flow failed, see $log" >&2
  tail -n 30 "$log" >&2
  exit 1
fi
echo "run.sh: flow finished in $(( $(date +%s) - start )) s, log in $log" >&2
