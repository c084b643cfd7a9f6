SESFLA6_BUILD := build/sesfla6
SESFLA6_RTL := rtl/sesfla_encoder.sv rtl/sesfla6_logic.sv
SESFLA6_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SESFLA6_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
YOSYS ?= yosys

.PHONY: sesfla6 sesfla6-check sesfla6-view-check sesfla6-flow

sesfla6: $(SESFLA6_BUILD)/sesfla6_logic_gates.v $(SESFLA6_BUILD)/sesfla6_logic_xspice.spice

# GATES
# abc stalls under a long TMPDIR, so synthesis runs with TMPDIR=/tmp.
$(SESFLA6_BUILD)/sesfla6_logic_gates.v: $(SESFLA6_RTL) rtl/sesfla6_synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	TMPDIR=/tmp SESFLA6_NETLIST=$@.tmp $(YOSYS) -q -l $(SESFLA6_BUILD)/yosys.log -c rtl/sesfla6_synth.tcl
	mv $@.tmp $@

# XSPICE VIEW
# The gates as XSPICE logic, for the long transistor runs of the converter.
$(SESFLA6_BUILD)/sesfla6_logic_xspice.spice: $(SESFLA6_BUILD)/sesfla6_logic_gates.v rtl/netlist_to_xspice.py rtl/netlist_to_spice.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) rtl/netlist_to_xspice.py $< $(SESFLA6_CELLS) $(SESFLA6_LIBERTY) $@

# LOGIC CHECKS
# The bench and the reset test run on the RTL and on the synthesised gates.
sesfla6-check: $(SESFLA6_BUILD)/sesfla6_logic_gates.v
	for netlist in rtl gates; do \
	    tests/sesfla6/run.sh logic_tb $$netlist | grep -x 'failures = 0' || exit 1; \
	    tests/sesfla6/run.sh reset_tb $$netlist | grep -x 'unknown_outputs = 0' || exit 1; \
	done

# The XSPICE view against the RTL in ngspice, through reset, a calibration and some codes.
sesfla6-view-check: $(SESFLA6_BUILD)/sesfla6_logic_xspice.spice
	$(PYTHON) tests/sesfla6/xspice_check.py $< $(SESFLA6_BUILD)/xspice_check

sesfla6-flow:
	flow/sesfla6/run_flow.sh
