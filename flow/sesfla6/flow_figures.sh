#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work="$root/build/sesfla6/flow"

# The logic is routed once at build time (rtl/sesfla6.mk), and the logic power bench reads the
# same results, so this bench prints the flow's figures without routing it again.
python3 "$root/flow/flow_figures.py" "$work/reports/sky130hd/sesfla6_logic/base/6_corner_slack.rpt" \
    "$work/logs/sky130hd/sesfla6_logic/base/5_2_route.log"
