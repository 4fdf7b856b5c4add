# nosto-clock build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists layout plots rtl test trim trim-transistors ring-noise corner-codes supply-split branches selections crossings integrator-rc switch-bias switch-ron clean held-split drive-path

all: netlists layout rtl logic-spice

# Netlist each xschem leaf
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# Draw the core cells in Magic, and write the netlists that they are checked against
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := f2v integrator
layout: $(DRAWN:%=$(BUILD)/layout/%.gds) $(DRAWN:%=$(BUILD)/layout/%.spice) $(BUILD)/layout/f2v.extracted.spice \
	$(BUILD)/layout/f2v.coupling.txt

$(BUILD)/layout/%.gds: layout/%.tcl layout/place.tcl
	@mkdir -p $(@D)
	cd $(@D) && LAYOUT_OUT=$(abspath $(@D)) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1
	@test -s $@

# Each drawn cell's netlist is its SPICE level with the xschem leaves inside it
$(BUILD)/layout/f2v.spice: spice/f2v.spice $(BUILD)/xschem/tgate.spice $(BUILD)/xschem/rswitch.spice
$(BUILD)/layout/integrator.spice: spice/integrator.spice $(BUILD)/xschem/ota.spice
$(BUILD)/layout/%.spice:
	@mkdir -p $(@D)
	cat $< > $@
	for leaf in $(filter $(BUILD)/xschem/%,$^); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$leaf >> $@; \
	done

# Magic's extraction of the divider with the body capacitance of res_generic_po added
$(BUILD)/layout/f2v.extracted.spice: $(BUILD)/layout/f2v.gds $(BUILD)/layout/f2v.spice layout/body_capacitance.tcl
	signoff extract layout/extract.toml f2v
	tclsh layout/body_capacitance.tcl $(BUILD)/extracted/f2v.spice $@ vss

# Coupling between the switched ends of R_gp and R_hp in Magic's extraction, at most 1 fF
$(BUILD)/layout/f2v.coupling.txt: $(BUILD)/layout/f2v.extracted.spice layout/coupling.tcl
	tclsh layout/coupling.tcl $(BUILD)/extracted/f2v.spice gp_high hp_low 1.0 > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
	@cat $@

# Plot the drawn cells, and the model's and the blocks' curves from a signoff run of
# signoff/nosto.toml (RUN, by default the last one), for the documents
RUN ?= $(BUILD)/signoff/nosto/spec
plots: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/f2v.gds doc/f2v_layout.png
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/integrator.gds doc/integrator_layout.png
	tclsh scripts/plots.tcl $(RUN) doc

clean:
	rm -rf $(BUILD)

# Run the project's own tests
test: netlists
	tclsh tests/all.tcl
-include rtl/rules.mk

# Production trim, from the real-number model at tt measured at 25 and 85 C, with the bow that the
# model gives at -40, 25 and 85 C
trim: all
	signoff sim signoff/nosto.toml model_trim --corner tt_1v80_27 --out $(BUILD)/trim
	@mkdir -p trim
	cp $$(find $(BUILD)/trim -name production.txt) trim/production.txt
	@cat trim/production.txt

# The earlier trim from the open-loop lock point on transistors at -40, 27 and 85 C, for comparison;
# it writes $(BUILD)/trim-transistors and leaves the production file alone
trim-transistors: all
	signoff sim signoff/nosto.toml trim --corner tt_1v80_27 --out $(BUILD)/trim-transistors
	@cat $$(find $(BUILD)/trim-transistors -name production.txt)

# Codes and bank of the loop bench at ss and ff: the multiples of 4096 that lock nearest 32 MHz
corner-codes: all
	signoff sim signoff/nosto.toml corner_codes --corner ss_1v62_m40,ff_1v98_85 --out $(BUILD)/corner-codes
	@mkdir -p trim
	for corner in ss_1v62_m40 ff_1v98_85; do \
	  cp $$(find $(BUILD)/corner-codes -name corner_$$corner.txt) trim/corner_$$corner.txt || exit 1; \
	  cat trim/corner_$$corner.txt; \
	done

# Lock across supply on the drawn divider with bench sources, with R_in running into a virtual
# ground held at vref, then at vdd/2, in place of the integrator, at tt and ff
# (both grounds run; the target fails when either run misses the row or fails)
supply-split: all
	status=0; for ground in vref half; do \
	  LOCK_SUPPLY_VIRTUAL_GROUND=$$ground signoff sim signoff/f2v.toml lock_supply \
	    --corner tt_1v80_27,ff_1v98_85 --out $(BUILD)/supply-split-$$ground || status=1; \
	done; exit $$status

# Each block's shortest bench once at the crossings of process, supply, temperature and passives
CROSSINGS := ss_1v62_85,ff_1v62_85,ff_1v98_85_passives_high,ss_1v62_m40_passives_low
crossings: all
	signoff sim benches/crossings.toml lock_supply integrator_ac ring_tuning startup \
	  --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings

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

# R_in C_int of the integrator at each corner
integrator-rc: netlists
	for corner in tt_1v80_27 ss_1v62_m40 ff_1v98_85; do \
		signoff sim signoff/nosto.toml integrator_rc --corner $$corner --out $(BUILD)/integrator_rc/$$corner || exit 1; \
	done

# The ring's frequency noise from its control path, an estimate from .noise at tt
ring-noise: netlists
	signoff sim signoff/nosto.toml ring_noise --corner tt_1v80_27 --out $(BUILD)/ring-noise

# Start-up, load step and switching of the switch gate levels, at every corner and crossing, at
# both supply ends of the three corners, and from a supply ramp of 400 us
switch-bias: netlists
	signoff sim signoff/nosto.toml switch_bias --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85 --out $(BUILD)/switch-bias
	signoff sim benches/crossings.toml switch_bias --corner $(CROSSINGS) --out $(BUILD)/switch-bias-crossings
	signoff sim signoff/nosto.toml switch_bias --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85 --at vdd=1.62,1.98 \
	  --out $(BUILD)/switch-bias-supply
	signoff sim benches/crossings.toml switch_bias --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85,$(CROSSINGS) \
	  --at ramp=400u --out $(BUILD)/switch-bias-slow-ramp

# Each resistor branch with its switch at 1.62 and 1.98 V, at every corner and crossing
switch-ron: netlists
	signoff sim signoff/nosto.toml switch_ron --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85 --out $(BUILD)/switch-ron
	signoff sim benches/crossings.toml switch_ron --corner $(CROSSINGS) --out $(BUILD)/switch-ron-crossings

# Lock shift across supply with vf held, split by cause, at the corners and the crossings at 27 C,
# as the row runs
SPLIT_CORNERS := tt_1v80_27,ss_1v62_m40,ff_1v98_85,$(CROSSINGS)
held-split: all
	signoff sim benches/crossings.toml supply_split --corner $(SPLIT_CORNERS) --at temp=27 --samples 0 -j 4 --out $(BUILD)/held-split

# Lock shift across supply of the five mismatch samples at tt as built, then with the phase cells,
# the driver as well, and the integrator's input each replaced by ideal sources, every cell kept in
# the deck so that each sample draws the same deviations (doc/supply_split.rst)
DRIVE_PATH := signoff sim signoff/nosto.toml lock_supply --corner tt_1v80_27 --samples 5 -j 5
drive-path: all
	$(DRIVE_PATH) --out $(BUILD)/drive-path/built
	LOCK_SUPPLY_IDEAL_PHASES=1 $(DRIVE_PATH) --out $(BUILD)/drive-path/phases
	LOCK_SUPPLY_IDEAL_PHASES=1 LOCK_SUPPLY_IDEAL_DRIVE=1 $(DRIVE_PATH) --out $(BUILD)/drive-path/phases-drive
	LOCK_SUPPLY_IDEAL_INTEGRATOR=1 $(DRIVE_PATH) --out $(BUILD)/drive-path/integrator
