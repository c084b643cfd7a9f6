#!/bin/sh
set -eu

# The reference is the last revision whose encoder was written for 5 bits alone.
reference=${1:-3e22b4d}
build=build/encoder/equivalence
mkdir -p "$build"

git show "$reference:rtl/sesfla_encoder.sv" > "$build/reference.sv" || {
    echo "equivalence.sh: cannot read rtl/sesfla_encoder.sv at $reference" >&2
    exit 1
}

# PROOF AT BITS = 5
# The registers pair by name, so the proof is combinational between matched registers.
TMPDIR=/tmp yosys -l "$build/yosys.log" -p "
    read_slang $build/reference.sv; rename sesfla_encoder reference;
    read_slang -G BITS=5 rtl/sesfla_encoder.sv; rename sesfla_encoder generic;
    proc; opt_clean;
    equiv_make reference generic equivalence; hierarchy -top equivalence;
    equiv_simple -seq 5; equiv_induct; equiv_status -assert" > /dev/null || {
    echo "equivalence.sh: the encoder at BITS = 5 differs from $reference, see $build/yosys.log" >&2
    exit 1
}
grep 'Equivalence successfully proven' "$build/yosys.log"
