#!/bin/sh
set -eu

results=build/sesfla6/flow/results/sky130hd/sesfla6_logic/base
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# MODE
case "${SIGNOFF_LOWPOWER:-}" in
    0|0.0) lowpower=0; period=4 ;;
    1|1.0) lowpower=1; period=16 ;;
    *)
        echo "power.sh: SIGNOFF_LOWPOWER must be 0 or 1, not '${SIGNOFF_LOWPOWER:-}'" >&2
        exit 2
        ;;
esac
work=${SIGNOFF_DIR:-build/sesfla6/power/lowpower_$lowpower}
mkdir -p "$work"

# INPUTS
# The routed design comes from flow/sesfla6/run_flow.sh, which flow/sesfla6/signoff_flow.sh runs
# just before this script.
for file in "$results/6_final.v" "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
        "$liberty" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" tests/sesfla6/power_tb.sv tests/sesfla6/power.tcl; do
    test -f "$file" || { echo "power.sh: $file is missing" >&2; exit 1; }
done

# ACTIVITY
# The routed netlist runs on the kit's functional models with 20 ps a cell, as the gate-level
# logic bench does, so the VCD counts unit-delay glitches but no glitch of the real delays.
iverilog -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.02 -s power_tb -o "$work/power_tb.vvp" \
    tests/sesfla6/power_tb.sv "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    2> "$work/iverilog.log" || {
    cat "$work/iverilog.log" >&2
    exit 1
}
if grep -v "^$cells" "$work/iverilog.log" | grep -q .; then
    cat "$work/iverilog.log" >&2
    echo "power.sh: iverilog warned" >&2
    exit 1
fi
vvp -n "$work/power_tb.vvp" "+lowpower=$lowpower" "+vcd=$work/window.vcd" > "$work/activity.log" || {
    cat "$work/activity.log" >&2
    exit 1
}
grep -E '^[a-z_]+ = [0-9.]+$' "$work/activity.log"
for result in 'unknown_samples = 0' 'ready_drops = 0' 'code_errors = 0' 'trims_outside = 0'; do
    grep -qx "$result" "$work/activity.log" || {
        echo "power.sh: the activity run did not end with $result" >&2
        exit 1
    }
done
test -s "$work/window.vcd" || { echo "power.sh: the VCD is empty" >&2; exit 1; }

# POWER
POWER_RESULTS=$results POWER_LIBERTY=$liberty POWER_VCD="$work/window.vcd" POWER_PERIOD_NS=$period \
POWER_WORK=$work openroad -no_init -no_splash -exit tests/sesfla6/power.tcl > "$work/power.log" 2>&1 || {
    cat "$work/power.log" >&2
    echo "power.sh: OpenROAD failed" >&2
    exit 1
}
if grep -E '^\[(ERROR|WARNING)' "$work/power.log" >&2; then
    echo "power.sh: OpenROAD warned" >&2
    exit 1
fi

# ANNOTATION
# 6_final.v leaves out the three antenna diodes, so their pins are the only ones that the VCD
# can miss. A diode has no power arc, and its pin capacitance counts in its net's load.
annotated=$(awk '$1 == "vcd" { print $2 }' "$work/annotation.rpt")
unannotated=$(awk '$1 == "unannotated" { print $2 }' "$work/annotation.rpt")
missed=$(awk '/^Unannotated pins:/ { listing = 1; next } listing && NF == 1 && $1 !~ /^ANTENNA_[0-9]+\/DIODE$/' "$work/annotation.rpt" | wc -l)
if [ -z "$annotated" ] || [ -z "$unannotated" ] || [ "$annotated" -eq 0 ] || [ "$missed" -ne 0 ]; then
    cat "$work/annotation.rpt" >&2
    echo "power.sh: the VCD leaves pins other than the antenna diodes without activity" >&2
    exit 1
fi
echo "annotated_pins = $annotated"
echo "unannotated_pins = $unannotated"
grep -E '^[a-z_]+ = [0-9.]+$' "$work/power.log"
grep -q '^logic_mw = ' "$work/power.log" || { echo "power.sh: no logic_mw in the power report" >&2; exit 1; }
