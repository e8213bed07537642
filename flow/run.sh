#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   trim logic through the stock flow, synthesis to routing
# ------------------------------------------------------------------------------
set -euo pipefail

project="$(cd "$(dirname "$0")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$project/build/flow"
log_dir="$work/logs/ihp-sg13g2/jesca_trim/base"

test -f "$flow_home/Makefile" || { echo "missing stock flow: $flow_home" >&2; exit 1; }
command -v python3 >/dev/null || { echo "missing tool: python3" >&2; exit 1; }

# A fresh work folder every run, so that no figure comes from an older layout
rm -rf "$work"
mkdir -p "$work"

# ---------------------------------------------------------------- flow
# The final report is the last target: it extracts the routed layout and times
# both corners, and the GDS merge after it is not needed here.
start=$(date +%s)
if ! make -C "$flow_home" \
       DESIGN_CONFIG="$project/flow/config.mk" \
       WORK_HOME="$work" \
       NUM_CORES=2 \
       "$log_dir/6_report.log" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "stock flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "stock flow finished in $(( $(date +%s) - start )) s"

# ---------------------------------------------------------------- figures
python3 "$project/flow/figures.py" "$work"
