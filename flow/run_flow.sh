#!/usr/bin/env bash
# ============================================================================
# run_flow.sh                  wake_seq through the stock ORFS flow
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export NUM_CORES="${NUM_CORES:-$(nproc)}"
export TMPDIR=/tmp

# Every run starts from synthesis, so that no stale stage is reused
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}
cd "$work"

orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/wake_seq.mk" WORK_HOME="$work")

"${orfs[@]}" finish

# KLayout's DRC runs on one thread, from a run-time copy of the platform's deck
deck="$work/sky130hd_one_thread.lydrc"
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" >"$deck"
grep -q '^threads(1)$' "$deck" || { echo "no threads() line in $deck" >&2; exit 1; }
"${orfs[@]}" drc KLAYOUT_DRC_FILE="$deck"

# Worst slack at each corner from the final database
"${orfs[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=6_corner_slack
