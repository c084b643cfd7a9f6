current_design sesfla6_logic

# CLOCK
create_clock -name clk -period 4.0 [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# INPUTS
# therm and rst_n are timed against the clk pin, which also starts the comparators, so the
# logic's clock tree latency counts against hold at the fast corner. cal and lowpower enter
# synchronisers but are timed alike, which costs nothing.
set data_inputs [get_ports {therm[*] rst_n cal lowpower}]
set_input_delay -max 2.0 -clock clk $data_inputs
set_input_delay -min 0.1 -clock clk $data_inputs

# Each slice ends in a NAND2 SR latch
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y $data_inputs

# OUTPUTS
# trim and calen reach the slices within the cycle in which the search decides on them.
set outputs [get_ports {code[*] ready calen trim[*]}]
set_output_delay 1.0 -clock clk $outputs
set_load 0.005 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
