# SAR logic: synthesis onto sky130_fd_sc_hd and its SPICE netlist, from the project root

PYTHON ?= python3
YOSYS ?= yosys

LOGIC_BUILD := build/logic

.PHONY: logic
logic: $(LOGIC_BUILD)/sar_logic.spice

# abc can hang under a long TMPDIR
$(LOGIC_BUILD)/sar_logic.v: rtl/sar_logic.sv logic/synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/yosys.log -c logic/synth.tcl
	@grep -E '^ +[0-9]+ .*cells$$' $(LOGIC_BUILD)/sar_logic.stat

$(LOGIC_BUILD)/sar_logic.spice: $(LOGIC_BUILD)/sar_logic.v logic/spice_netlist.py
	$(PYTHON) logic/spice_netlist.py $< $@
