PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS   := mdac1 mdac2 mdac3 comparator stagelogic clkgen bias refnet
BUILD   := build
XSCHEM  := xschem --rcfile xschem/xschemrc -n -s -q -x

.PHONY: all netlist rtl model layout pex tests typ corners signoff test clean

all: netlist rtl model layout

# LEAF CELLS
netlist: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) | $(BUILD)/xschem
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem --tcl 'set top_is_subckt 1; set undo_type memory' $< > $(BUILD)/xschem/$*.log 2>&1 || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "no netlist for $*"; cat $(BUILD)/xschem/$*.log; exit 1; }

$(BUILD)/xschem:
	mkdir -p $@

# CORRECTION LOGIC
rtl: $(BUILD)/rtl/hompipe_correct_cosim.vvp

$(BUILD)/rtl/hompipe_correct_cosim.vvp: rtl/hompipe_correct.sv benches/hompipe_correct_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

# BACK-END MODEL
model: $(BUILD)/model/backend.vvp

$(BUILD)/model/backend.vvp: $(wildcard model/*.sv)
	mkdir -p $(BUILD)/model
	iverilog -g2012 -o $@ $(wildcard model/*.sv)

# LAYOUT
# Draws ota and mdac1 in build/layout. DRC, LVS and extraction are signoff's (signoff/mdac1.toml).
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout

layout: $(LAYOUT)/mdac1.gds

$(LAYOUT)/mdac1.gds: layout/mdac1.tcl layout/ota.tcl layout/rows.tcl $(BUILD)/xschem/mdac1.spice
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) $(CURDIR)/layout/ota.tcl > ota.log 2>&1 || { cat ota.log; exit 1; }
	cd $(LAYOUT) && $(MAGIC) $(CURDIR)/layout/mdac1.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep -h 'DRC errors' $(LAYOUT)/ota.log $(LAYOUT)/magic.log
	@test -s $@ || { echo "no GDS for mdac1"; exit 1; }

# Stage 1 as drawn: signoff's DRC, LVS and C extraction of mdac1 (signoff/mdac1.toml), and the
# extracted netlist in build/extracted.
pex: layout
	signoff run signoff/mdac1.toml --only drawn
	signoff extract signoff/mdac1.toml mdac1

doc/mdac1_layout.png: $(LAYOUT)/mdac1.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ 1000

# PROJECT TESTS
tests: all
	tclsh tests/all.tcl

# BENCHES
typ: all
	signoff sim signoff/hompipe.toml converter --corner tt --out $(BUILD)/typ
	cd $(BUILD)/typ/spec/converter/tt && tclsh $(CURDIR)/tools/inl_post.tcl

corners: all
	for corner in ss_hot ss_cold ff_cold; do \
	  signoff sim signoff/hompipe.toml converter --corner $$corner --out $(BUILD)/corners/$$corner || exit 1; \
	  (cd $(BUILD)/corners/$$corner/spec/converter/$$corner && tclsh $(CURDIR)/tools/inl_post.tcl) || exit 1; \
	done

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: tests signoff

clean:
	rm -rf $(BUILD)
