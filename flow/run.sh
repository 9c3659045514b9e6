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

# Flow, once for each build: the base macro and the large-capacitor variant,
# whose longer release count needs a wider counter
figures=()
for build in base large; do
    large_cap=0
    [ "$build" = large ] && large_cap=1
    if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            FLOW_VARIANT="$build" LARGE_CAP="$large_cap" NUM_CORES="$jobs" finish \
            > "$work/flow_$build.log" 2>&1; then
        tail -n 40 "$work/flow_$build.log" >&2
        echo "flow: the ORFS run of the $build build failed, see $work/flow_$build.log" >&2
        exit 1
    fi
    logs=$work/logs/ihp-sg13g2/wake_seq/$build
    figures+=("$build" "$logs/5_2_route.json" "$logs/6_report.json")
done

# Figures of each build, and the worst of both
python3 "$root/scripts/flow_figures.py" "${figures[@]}"
