#!/bin/sh
set -eu

netlist=${1:-rtl}
build=build/encoder/tests
mkdir -p "$build"

case "$netlist" in
    rtl)
        sources="rtl/sesfla_encoder.sv"
        defines=""
        ;;
    gates)
        cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
        sources="build/encoder/sesfla_encoder_gates.v $cells/primitives.v $cells/sky130_fd_sc_hd.v"
        defines="-DFUNCTIONAL -DUNIT_DELAY=#0.02"
        ;;
    *)
        echo "run_reset.sh: netlist must be rtl or gates, not $netlist" >&2
        exit 2
        ;;
esac

for source in tests/encoder/reset_tb.sv $sources; do
    test -f "$source" || { echo "run_reset.sh: $source is missing" >&2; exit 1; }
done

# BUILD AND RUN
iverilog -g2012 $defines -s reset_tb -o "$build/reset_tb_$netlist.vvp" tests/encoder/reset_tb.sv $sources
vvp -n "$build/reset_tb_$netlist.vvp" | tee "$build/reset_tb_$netlist.log"

# A run that stops before its closing line has no result.
tail -n 1 "$build/reset_tb_$netlist.log" | grep -Eq '^unknown_outputs = [0-9]+$' || {
    echo "run_reset.sh: the test ended without its result" >&2
    exit 1
}
