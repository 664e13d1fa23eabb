PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export FLOW_HOME ?= /opt/orfs/flow

CELLS   := mdac1 mdac2 mdac3 comparator stagelogic clkgen bias refnet
BUILD   := build
XSCHEM  := xschem --rcfile xschem/xschemrc -n -s -q -x

.PHONY: all netlist cosim rtl model layout pex extracted tests typ corners wakeup trim sndr plots signoff test clean

all: netlist cosim model layout extracted

# LEAF CELLS
netlist: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) | $(BUILD)/xschem
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem --tcl 'set top_is_subckt 1; set undo_type memory' $< > $(BUILD)/xschem/$*.log 2>&1 || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "no netlist for $*"; cat $(BUILD)/xschem/$*.log; exit 1; }

$(BUILD)/xschem:
	mkdir -p $@

# CORRECTION LOGIC
cosim: $(BUILD)/rtl/hompipe_correct_cosim.vvp

# bench around the model, reset test and OpenROAD flow of hompipe_correct
rtl: $(BUILD)/rtl/hompipe_correct_cosim.vvp
	mkdir -p $(BUILD)/rtl/bench $(BUILD)/rtl/reset $(BUILD)/rtl/flow
	SIGNOFF_DIR=$(BUILD)/rtl/bench tclsh tools/rtl_bench.tcl
	SIGNOFF_DIR=$(BUILD)/rtl/reset tclsh tools/rtl_reset.tcl
	SIGNOFF_DIR=$(BUILD)/rtl/flow tclsh tools/rtl_flow.tcl

$(BUILD)/rtl/hompipe_correct_cosim.vvp: rtl/hompipe_correct.sv benches/hompipe_correct_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

# BACK-END MODEL
model: $(BUILD)/model/backend.vvp $(BUILD)/model/hompipe_model.vvp

$(BUILD)/model/hompipe_model.vvp: $(wildcard model/*.sv)
	mkdir -p $(BUILD)/model
	iverilog -g2012 -s model_driver -o $@ $(wildcard model/*.sv)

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
# extracted netlists in build/extracted (make extracted).
pex: extracted
	signoff run signoff/mdac1.toml --only drawn

# Stage 1 as the converter's benches simulate it (signoff/hompipe.toml): signoff's extraction of
# the drawn cell with each set of parallel fingers and MIM units as one instance, which ngspice
# evaluates about twice as fast (tools/merge_fingers.tcl).
extracted: $(BUILD)/extracted/mdac1_merged.spice

$(BUILD)/extracted/mdac1_merged.spice: $(LAYOUT)/mdac1.gds $(BUILD)/xschem/mdac1.spice tools/merge_fingers.tcl
	signoff extract signoff/mdac1.toml mdac1
	tclsh tools/merge_fingers.tcl $(BUILD)/extracted/mdac1.spice $@

doc/mdac1_layout.png: $(LAYOUT)/mdac1.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ 1000

# DATASHEET PICTURES
# The amplifier's signal path from its schematic, drawn by xschem under a virtual display. The
# curves come from a finished sign-off run (RUN, default the last signoff run here).
RUN ?= $(BUILD)/signoff/hompipe

doc/ota_schematic.png: xschem/ota.sch
	@mkdir -p $(HOME)/.xschem
	xvfb-run -a -s "-screen 0 3200x1600x24" xschem --rcfile xschem/xschemrc -q \
	  --tcl 'set dark_colorscheme 0; set initial_geometry {2400x1100}' \
	  --command 'xschem print png $(CURDIR)/$@ 2600 1000 3380 -120 6260 1120; exit' $<

plots:
	tclsh tools/plots.tcl $(RUN) doc
	tclsh tools/model_plot.tcl $(RUN)/spec/model/tt/spectrum.txt doc/model_spectrum.png

# PROJECT TESTS
tests: all
	tclsh tests/all.tcl

# BENCHES
typ: all
	signoff sim signoff/hompipe.toml converter --corner tt --out $(BUILD)/typ
	grep -h '^level' $(BUILD)/typ/spec/converter/tt/command.log

corners: all
	for corner in ss_hot ss_cold ff_cold; do \
	  signoff sim signoff/hompipe.toml converter --corner $$corner --out $(BUILD)/corners/$$corner || exit 1; \
	  grep -h '^level' $(BUILD)/corners/$$corner/spec/converter/$$corner/command.log || exit 1; \
	done

# MODEL SPECTRUM
FIN ?= 4.9M

sndr: all
	rm -rf $(BUILD)/sndr
	FIN=$(FIN) signoff sim signoff/hompipe.toml model --corner tt --out $(BUILD)/sndr
	tclsh tools/model_plot.tcl $(BUILD)/sndr/spec/model/tt/spectrum.txt $(BUILD)/sndr/spectrum.png

# Production trim on the whole converter, as a tester runs it (tools/trim_converter.tcl). signoff
# draws at least two mismatch samples of a seed, and runs the nominal corner beside them.
SEED ?= 7

trim: all
	signoff sim signoff/hompipe.toml trim_converter --corner tt --samples 2 --seed $(SEED) --out $(BUILD)/trim_converter

# converter from a discharged boost supply at ss_cold (design review R9)
wakeup: all
	signoff sim signoff/hompipe.toml wakeup --corner ss_cold --out $(BUILD)/wakeup
	cd $(BUILD)/wakeup/spec/wakeup/ss_cold && tclsh $(CURDIR)/tools/wakeup_post.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Stage 1's own configuration (and any other) runs beside the converter's on two cores, into its
# own log that is printed once both have ended, so that it does not wait for the converter's
# faults, which leave most cores idle. The converter's configuration prints as it goes.
BESIDE := $(filter-out signoff/hompipe.toml,$(CONFIGS))

signoff: all
	mkdir -p $(BUILD)/logs
	pids=""; for config in $(BESIDE); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j 2 > $(BUILD)/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; signoff run signoff/hompipe.toml || status=1; \
	for job in $$pids; do \
	  wait $${job%%:*} || status=1; cat $(BUILD)/logs/signoff_$${job#*:}.log; \
	done; \
	exit $$status

test: tests signoff

clean:
	rm -rf $(BUILD)
