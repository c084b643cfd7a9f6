LAYOUT_BUILD := build/layout
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(LAYOUT_BUILD)/sesfla_slice.gds

$(LAYOUT_BUILD)/sesfla_slice.gds: layout/sesfla_slice.tcl
	mkdir -p $(LAYOUT_BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sesfla_slice.tcl > $(LAYOUT_BUILD)/magic.log 2>&1 </dev/null
	@! grep -i "error\|must be at least" $(LAYOUT_BUILD)/magic.log
	@grep "^sesfla_slice:" $(LAYOUT_BUILD)/magic.log

.PHONY: layout-plot signoff-slice

layout-plot: $(LAYOUT_BUILD)/sesfla_slice.gds
	klayout -zz -r layout/plot_slice.py -rd gds=$< -rd png=doc/sesfla_slice_layout.png

signoff-slice: layout
	$(SIGNOFF) run signoff/slice.toml
