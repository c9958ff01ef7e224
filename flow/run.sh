#!/usr/bin/env bash
# ==============================================================================
# run.sh                         rotor_ctrl through the stock ORFS flow
# ==============================================================================

set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${ROTOR_FLOW_WORK:-$root/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"

if [ ! -f "$flow_home/Makefile" ]; then
  echo "run.sh: no ORFS flow under $flow_home" >&2
  exit 2
fi

# Fresh work folder
rm -rf "$work"
mkdir -p "$work"

flow() {
  make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    ROTOR_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    "$@" >> "$work/flow.log" 2>&1 || {
      echo "run.sh: the flow stopped at '$*', last lines of $work/flow.log:" >&2
      tail -n 20 "$work/flow.log" >&2
      exit 1
    }
}

# Stock flow, one thread
flow finish

# Slack by corner on the final layout
flow run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=rotor_slack
