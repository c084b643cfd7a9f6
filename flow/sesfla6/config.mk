FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sesfla6_logic
export DESIGN_NICKNAME = sesfla6_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../../rtl/sesfla_encoder.sv $(FLOW_DIR)/../../rtl/sesfla6_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sesfla6_logic.sdc

# CORNERS
# The 5-bit encoder's corners: slow is ss at 1.60 V and -40 C, fast is ff at 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The logic sits between the two slice columns of the folded floorplan, 32 positions of
# 20 um each, above the band that holds the bias generator and the clock driver.
export DIE_AREA = 0 0 100.28 650.08
export CORE_AREA = 2.76 2.72 97.52 647.36
export PLACE_DENSITY = 0.55

# PINS
export IO_CONSTRAINTS = $(FLOW_DIR)/sesfla6_logic_pins.tcl
export IO_PLACER_V = met4

# SYNTHESIS
# The cells with four stacked pfets are kept out, as in the 5-bit encoder's flow, because
# they are three to four times slower at ss and -40 C than abc's typical view shows. The
# 6-bit Gray tree also reached a2111oi, whose four stacked pfets took 1.45 ns there.
export DONT_USE_CELLS += sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
    sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* \
    sky130_fd_sc_hd__o41a_* sky130_fd_sc_hd__o41ai_* sky130_fd_sc_hd__a2111oi_* sky130_fd_sc_hd__a2111o_*

# CLOCK TREE
# The tree is built on clk alone, and each slice's clock gate (dlclkp_4) drives its ten
# registers straight. A tree of two buffers under every gate, and balancing the tree against
# the gates' insertion delay, each left trim or code short of its output delay at the slow
# corner.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -clk_nets clk

# REPAIR
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/../corner_slack.tcl
