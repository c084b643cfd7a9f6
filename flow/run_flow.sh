#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
reports="$work/reports/sky130hd/sesfla_encoder/base"
logs="$work/logs/sky130hd/sesfla_encoder/base"

test -n "${FLOW_HOME:-}" || { echo "run_flow.sh: FLOW_HOME is not set" >&2; exit 1; }
test -n "${PDK_ROOT:-}" || { echo "run_flow.sh: PDK_ROOT is not set" >&2; exit 1; }

# FLOW
# Every run starts empty, so no report of an earlier run can be read. abc stalls under a long TMPDIR.
rm -rf "$work"
mkdir -p "$work"
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# SLACK
slack_report="$reports/6_corner_slack.rpt"
test -s "$slack_report" || { echo "run_flow.sh: $slack_report is missing" >&2; exit 1; }
worst() {
    awk -v key="$1" '
        $2 == key && $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ { n++; if (n == 1 || $3 < low) low = $3 }
        END { if (n != 2) exit 1; printf "%.4f\n", low }' "$slack_report"
}
setup=$(worst setup_slack_ns) || { echo "run_flow.sh: setup slack of both corners not found in $slack_report" >&2; exit 1; }
hold=$(worst hold_slack_ns) || { echo "run_flow.sh: hold slack of both corners not found in $slack_report" >&2; exit 1; }

# ROUTING
route_log="$logs/5_2_route.log"
test -s "$route_log" || { echo "run_flow.sh: $route_log is missing" >&2; exit 1; }
violations=$(awk '/Number of violations/ { value = $NF; sub(/\.$/, "", value) }
    END { if (value !~ /^[0-9]+$/) exit 1; print value }' "$route_log") || {
    echo "run_flow.sh: no violation count in $route_log" >&2
    exit 1
}

cat "$slack_report"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
