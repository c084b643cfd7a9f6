#!/bin/sh
set -eu

bench=${1:?run.sh: name the bench, logic_tb or reset_tb}
netlist=${2:-rtl}
build=build/sesfla6/tests
mkdir -p "$build"

# The last line a bench prints is its result.
case "$bench" in
    logic_tb) closing='^failures = [0-9]+$' ;;
    reset_tb) closing='^unknown_outputs = [0-9]+$' ;;
    *)
        echo "run.sh: bench must be logic_tb or reset_tb, not $bench" >&2
        exit 2
        ;;
esac

cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
case "$netlist" in
    rtl)
        sources="rtl/sesfla_encoder.sv rtl/sesfla6_logic.sv"
        defines=""
        ;;
    gates)
        # The gates are synthesised here when the RTL is newer, since no other target builds them.
        make -s build/sesfla6/sesfla6_logic_gates.v >&2
        sources="build/sesfla6/sesfla6_logic_gates.v $cells/primitives.v $cells/sky130_fd_sc_hd.v"
        defines="-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.02"
        ;;
    *)
        echo "run.sh: netlist must be rtl or gates, not $netlist" >&2
        exit 2
        ;;
esac

for source in "tests/sesfla6/$bench.sv" $sources; do
    test -f "$source" || { echo "run.sh: $source is missing" >&2; exit 1; }
done

# BUILD AND RUN
# A warning from the project's own files fails the run. The kit's cell models are left out
# of that rule, because their warnings are not ours to mend.
iverilog -g2012 $defines -s "$bench" -o "$build/${bench}_$netlist.vvp" "tests/sesfla6/$bench.sv" $sources \
    2> "$build/${bench}_$netlist.iverilog.log" || {
    cat "$build/${bench}_$netlist.iverilog.log" >&2
    exit 1
}
if grep -v "^$cells" "$build/${bench}_$netlist.iverilog.log" 2>/dev/null | grep -q .; then
    cat "$build/${bench}_$netlist.iverilog.log" >&2
    echo "run.sh: iverilog warned" >&2
    exit 1
fi
vvp -n "$build/${bench}_$netlist.vvp" | tee "$build/${bench}_$netlist.log"

# A run that stops before its result has none.
tail -n 1 "$build/${bench}_$netlist.log" | grep -Eq "$closing" || {
    echo "run.sh: $bench ended without its result" >&2
    exit 1
}
