#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh   wake_seq through the stock ORFS flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
# signoff gives each run its own folder
work=${SIGNOFF_DIR:-$root/build}/flow
jobs=${FLOW_JOBS:-2}

for tool in openroad yosys klayout make python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "flow: no ORFS flow at $flow_home" >&2; exit 1; }

# Fresh work folder
rm -rf "$work"
mkdir -p "$work"

# Flow
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$jobs" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the ORFS run failed, see $work/flow.log" >&2
    exit 1
fi

# Figures
logs=$work/logs/ihp-sg13g2/wake_seq/base
python3 "$root/scripts/flow_figures.py" "$logs/5_2_route.json" "$logs/6_report.json"
