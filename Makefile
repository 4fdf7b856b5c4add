# nosto-clock build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists rtl test trim branches selections edge-charge clean

all: netlists rtl logic-spice

# Netlist each xschem leaf
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

clean:
	rm -rf $(BUILD)

# Run the project's own tests
test: netlists
	tclsh tests/all.tcl
-include rtl/rules.mk

# Production trim, from the open-loop lock point on transistors at tt
trim: all
	signoff sim signoff/nosto.toml trim --corner tt_1v80_27 --out $(BUILD)/trim
	@mkdir -p trim
	cp $$(find $(BUILD)/trim -name production.txt) trim/production.txt
	@cat trim/production.txt

# Open-loop lock of each resistor branch at -40, 27 and 85 C, with the trim solved at the corner
# F2V names another divider netlist, such as an attempt under spice/attempts.
CORNER ?= tt_1v80_27
F2V ?=
branches: all
	F2V_NETLIST=$(F2V) signoff sim signoff/nosto.toml branches --corner $(CORNER) \
	  --out $(BUILD)/branches-$(CORNER)$(if $(F2V),-$(basename $(notdir $(F2V))))

# Open-loop lock at two more pulse-width pairs and fully on, at both supply ends
selections: all
	signoff sim signoff/nosto.toml selections --corner tt_1v80_27 --out $(BUILD)/selections

# Charge per pulse edge at both supply ends, at every corner
edge-charge: all
	for corner in tt_1v80_27 ss_1v62_m40 ff_1v98_85; do \
	  signoff sim signoff/nosto.toml edge_charge --corner $$corner --out $(BUILD)/edge-charge-$$corner || exit 1; \
	done
