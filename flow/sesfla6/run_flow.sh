#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work="$root/build/sesfla6/flow"
reports="$work/reports/sky130hd/sesfla6_logic/base"
logs="$work/logs/sky130hd/sesfla6_logic/base"

test -n "${FLOW_HOME:-}" || { echo "run_flow.sh: FLOW_HOME is not set" >&2; exit 1; }
test -n "${PDK_ROOT:-}" || { echo "run_flow.sh: PDK_ROOT is not set" >&2; exit 1; }

# FLOW
# Every run starts empty, so no report of an earlier run can be read. abc stalls under a long TMPDIR.
rm -rf "$work"
mkdir -p "$work"
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/sesfla6/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# FIGURES
python3 "$root/flow/flow_figures.py" "$reports/6_corner_slack.rpt" "$logs/5_2_route.log"
