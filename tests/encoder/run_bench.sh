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
        defines="-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.02"
        ;;
    *)
        echo "run_bench.sh: netlist must be rtl or gates, not $netlist" >&2
        exit 2
        ;;
esac

for source in tests/encoder/encoder_tb.sv $sources; do
    test -f "$source" || { echo "run_bench.sh: $source is missing" >&2; exit 1; }
done

# BUILD AND RUN
iverilog -g2012 $defines -s encoder_tb -o "$build/encoder_tb_$netlist.vvp" tests/encoder/encoder_tb.sv $sources
vvp -n "$build/encoder_tb_$netlist.vvp" | tee "$build/encoder_tb_$netlist.log"

# A run that stops before its closing line has no result.
tail -n 1 "$build/encoder_tb_$netlist.log" | grep -Eq '^[0-9]+ passed, [0-9]+ failed$' || {
    echo "run_bench.sh: the bench ended without its closing line" >&2
    exit 1
}
