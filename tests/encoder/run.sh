#!/bin/sh
set -eu

bench=${1:?run.sh: name the bench, encoder_tb or reset_tb}
netlist=${2:-rtl}
build=build/encoder/tests
mkdir -p "$build"

# The last line a bench prints is its result.
case "$bench" in
    encoder_tb) closing='^[0-9]+ passed, [0-9]+ failed$' ;;
    reset_tb) closing='^unknown_outputs = [0-9]+$' ;;
    *)
        echo "run.sh: bench must be encoder_tb or reset_tb, not $bench" >&2
        exit 2
        ;;
esac

case "$netlist" in
    rtl)
        sources="rtl/sesfla_encoder.sv"
        defines=""
        ;;
    gates)
        cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
        sources="build/encoder/sesfla_encoder_gates.v $cells/primitives.v $cells/sky130_fd_sc_hd.v"
        defines="-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.02"
        ;;
    *)
        echo "run.sh: netlist must be rtl or gates, not $netlist" >&2
        exit 2
        ;;
esac

for source in "tests/encoder/$bench.sv" $sources; do
    test -f "$source" || { echo "run.sh: $source is missing" >&2; exit 1; }
done

# BUILD AND RUN
iverilog -g2012 $defines -s "$bench" -o "$build/${bench}_$netlist.vvp" "tests/encoder/$bench.sv" $sources
vvp -n "$build/${bench}_$netlist.vvp" | tee "$build/${bench}_$netlist.log"

# A run that stops before its result has none.
tail -n 1 "$build/${bench}_$netlist.log" | grep -Eq "$closing" || {
    echo "run.sh: $bench ended without its result" >&2
    exit 1
}
