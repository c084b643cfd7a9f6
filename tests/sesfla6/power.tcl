# SETTINGS
foreach name {POWER_RESULTS POWER_LIBERTY POWER_VCD POWER_PERIOD_NS POWER_WORK} {
    if {![info exists env($name)]} {
        puts stderr "power.tcl: $name is not set"
        exit 1
    }
}
set results $env(POWER_RESULTS)
set period $env(POWER_PERIOD_NS)
set work $env(POWER_WORK)

# ROUTED DESIGN
read_liberty $env(POWER_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# The routed SDC holds the 4 ns clock of fast mode. Low-power mode redefines it at 16 ns,
# because the clock nets take their activity from the clock and not from the VCD.
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.1 [get_ports clk]
set_propagated_clock [all_clocks]

# ACTIVITY
# The VCD holds the pins of every cell instance under power_tb.dut, which is the top module
# of 6_final.v, so that scope maps one to one onto the routed instances and their pins.
read_vcd -scope power_tb/dut $env(POWER_VCD)
report_activity_annotation -report_unannotated > $work/annotation.rpt

# DESIGN POWER
set scene [sta::cmd_scene]
set design [sta::design_power $scene]
report_power > $work/power.rpt
puts [format "logic_mw = %.4f" [expr {[lindex $design 3] * 1e3}]]
puts [format "sequential_mw = %.4f" [expr {[lindex $design 7] * 1e3}]]
puts [format "combinational_mw = %.4f" [expr {[lindex $design 11] * 1e3}]]
puts [format "clock_mw = %.4f" [expr {[lindex $design 15] * 1e3}]]

# GATED CLOCKS
# Each clock gate's GCLK and the registers that it drives. Their transitions in the window
# come from the VCD, a clock gate's own CLK pin from the clock.
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
set transitions 0.0
set gate_power 0.0
set register_power 0.0
set registers 0
foreach gate $gates {
    set gated_clock [get_pins -of_objects $gate -filter "lib_pin_name == GCLK"]
    set activity [get_property $gated_clock activity]
    if {[lindex $activity 2] ne "vcd"} {
        puts stderr "power.tcl: [get_full_name $gated_clock] has no activity from the VCD"
        exit 1
    }
    set transitions [expr {$transitions + [lindex $activity 0] * $period * 1e-9}]
    set gate_power [expr {$gate_power + [lindex [sta::instance_power $gate $scene] 3]}]
    foreach load [get_pins -of_objects [get_nets -of_objects $gated_clock] -filter "direction == input"] {
        set register [get_cells -of_objects $load]
        set register_power [expr {$register_power + [lindex [sta::instance_power $register $scene] 3]}]
        incr registers
    }
}
puts [format "clock_gates = %d" [llength $gates]]
puts [format "gated_registers = %d" $registers]
puts [format "gated_clock_transitions_per_cycle = %.4f" $transitions]
puts [format "clock_gate_uw = %.3f" [expr {$gate_power * 1e6}]]
puts [format "gated_register_uw = %.3f" [expr {$register_power * 1e6}]]

# CLOCK TREE
set tree_power 0.0
set tree_buffers [get_cells {clkbuf_* clkload*}]
foreach buffer $tree_buffers {
    set tree_power [expr {$tree_power + [lindex [sta::instance_power $buffer $scene] 3]}]
}
puts [format "clock_tree_buffers = %d" [llength $tree_buffers]]
puts [format "clock_tree_mw = %.4f" [expr {$tree_power * 1e3}]]
