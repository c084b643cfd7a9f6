yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $::env(SESFLA6_NETLIST)

# The clock gate instantiates the kit's dlclkp under SYNTHESIS, which Liberty declares as a black box.
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/sesfla_encoder.sv rtl/sesfla6_logic.sv
synth -top sesfla6_logic -flatten

# MAPPING
# The same cells are kept out as in flow/sesfla6/config.mk.
set avoid {}
foreach pattern {lpflow_* probe* or4_* or4b_* or4bb_* nor4_* nor4b_* nor4bb_* o41a_* o41ai_* a2111oi_* a2111o_*} {
    lappend avoid -dont_use sky130_fd_sc_hd__$pattern
}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# Constants come from tie cells and every bus is split into single-bit nets for the SPICE writers.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
