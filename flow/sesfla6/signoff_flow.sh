#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
runs=${SIGNOFF_DIR:-build/sesfla6}

# ROUTING
flow/sesfla6/run_flow.sh

# POWER IN BOTH MODES
# The power bench reads the routed design, so it runs here, after the flow and in the same
# command, and never beside a flow that has just emptied its folder.
for lowpower in 0 1; do
    case $lowpower in
        0) mode=fast ;;
        1) mode=lowpower ;;
    esac
    SIGNOFF_LOWPOWER=$lowpower SIGNOFF_DIR="$runs/power_$mode" tests/sesfla6/power.sh > "$runs/power_$mode.log"
    sed "s/^/${mode}_/" "$runs/power_$mode.log"
done
