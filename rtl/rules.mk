# nosto_logic build rules

LOGIC_RTL := rtl/nosto_logic.sv
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: rtl logic-spice

# Compile the RTL for d_cosim
rtl: $(BUILD)/rtl/nosto_logic.vvp

$(BUILD)/rtl/nosto_logic.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s nosto_logic -o $@ $^

# Synthesise onto the kit cells at tt and write a SPICE subcircuit
logic-spice: $(BUILD)/logic/nosto_logic.spice

$(BUILD)/logic/nosto_logic.json: $(LOGIC_RTL) rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LOGIC_LIBERTY) OUTPUT=$(BUILD)/logic/nosto_logic \
	  yosys -q -l $(BUILD)/logic/synth.log -c rtl/synth.tcl

$(BUILD)/logic/nosto_logic.spice: $(BUILD)/logic/nosto_logic.json rtl/write_spice.tcl
	tclsh rtl/write_spice.tcl $< $(LOGIC_CELL_SPICE) $@

# Run the cell netlist at tt for its supply current (about ten CPU minutes)
.PHONY: logic-current
logic-current: $(BUILD)/logic/nosto_logic.spice
	@mkdir -p $(BUILD)/logic/current
	sed 's#$$ROOT#$(CURDIR)#' tests/cases/logic_cells.spice > $(BUILD)/logic/current/logic_cells.spice
	cd $(BUILD)/logic/current && ngspice -b logic_cells.spice > logic_cells.log 2>&1
	grep -E '^(idd_ua|clock_ua|sc_period|chop_high|hp_width|gp_width) ' $(BUILD)/logic/current/logic_cells.log
