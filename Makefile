# Barzel build and test

ROOT     := $(CURDIR)
BUILD    := $(ROOT)/build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MODELS   := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CELLS    := bias_ref mirror_bank delay_line edge_combiner driver launcher
DRAWN    := delay_line edge_combiner driver

export PDK_ROOT

.PHONY: all pattern rail netlists ctrl lvs-netlists layout layout-png extracted test unit logic flow signoff datasheet block crossings samples model-args model-prbs model-sweep clean
.SECONDARY:

all: pattern

# Netlist the leaf cells
# xschem comments out a top cell's .subckt lines, so a second copy with them restored
# serves the project's own decks while the raw copy goes to signoff.
netlists: $(foreach c,$(CELLS),$(BUILD)/subckt/$(c).spice)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(BUILD)/xschem $<
	@test -s $@

# Synthesise the controller onto the kit's cells and write its transistor netlist
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ctrl: $(BUILD)/ctrl/ctrl.spice

$(BUILD)/ctrl/ctrl.v: rtl/ctrl.sv flow/ctrl_synth.tcl flow/ctrl_gate.v
	@mkdir -p $(BUILD)/ctrl
	yosys -q -l $(BUILD)/ctrl/yosys.log -c flow/ctrl_synth.tcl || { rm -f $@ $(BUILD)/ctrl/ctrl_flow.v; exit 1; }
	@cat $(BUILD)/ctrl/cells.txt

$(BUILD)/ctrl/ctrl.spice: $(BUILD)/ctrl/ctrl.v flow/ctrl_spice.tcl
	tclsh flow/ctrl_spice.tcl $< $(CELL_SPICE) $@

# Netlist the drawn cells again for LVS, with any part marked lvs_ignore left out
lvs-netlists: $(foreach c,$(DRAWN),$(BUILD)/lvs/$(c).spice)

$(BUILD)/lvs/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/lvs $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set lvs_ignore 1' --rcfile $(XSCHEMRC) -o $(BUILD)/lvs $<
	@test -s $@

$(BUILD)/subckt/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(BUILD)/subckt
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# Draw the blocks with Magic's device generators
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(foreach c,$(DRAWN),$(BUILD)/layout/$(c).gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(BUILD)/layout
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 < /dev/null
	@grep -E "Magic DRC errors|wrote" $(BUILD)/layout/$*.log
	@test -s $@

# Picture of the drawn core for the documents
layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py $(BUILD)/layout doc/layout.png

# Typical corner for the project's own runs, with the drawn blocks extracted
$(BUILD)/tt/header.spice:
	@mkdir -p $(BUILD)/tt
	printf '* typical\n.lib $(MODELS) tt\n.temp 27\n.param vdd=1.8\n' > $@

$(BUILD)/tt/cells.spice: extracted ctrl
	@mkdir -p $(BUILD)/tt
	cat $(foreach c,$(filter-out $(DRAWN),$(CELLS)),$(BUILD)/subckt/$(c).spice) \
	    $(foreach c,$(DRAWN),$(BUILD)/extracted/$(c).spice) $(BUILD)/ctrl/ctrl.spice > $@

# Send the 100-bit pattern through the macro at typical and plot one burst
pattern: $(BUILD)/tt/header.spice $(BUILD)/tt/cells.spice
	rm -rf $(BUILD)/pattern
	SIGNOFF_HEADER=$(BUILD)/tt/header.spice SIGNOFF_NETLIST=$(BUILD)/tt/cells.spice \
	SIGNOFF_DIR=$(BUILD)/pattern tclsh benches/trimmed.tcl benches/pattern.sp bits=100
	gnuplot -e "data='$(BUILD)/pattern/row/bits.dat'; output='$(BUILD)/burst_tt.png'" doc/burst.gp
	@echo "burst plot: $(BUILD)/burst_tt.png"

# Send 100 ones through the macro at typical with every supply pin behind 1 ohm and 1 nH
rail: $(BUILD)/tt/header.spice $(BUILD)/tt/cells.spice
	rm -rf $(BUILD)/rail
	SIGNOFF_HEADER=$(BUILD)/tt/header.spice SIGNOFF_NETLIST=$(BUILD)/tt/cells.spice \
	SIGNOFF_DIR=$(BUILD)/rail tclsh benches/trimmed.tcl benches/rail.sp bits=100

# Run one block bench at one corner
# Block benches include models.spice and corner.spice from their run folder.
CORNER ?= tt
CONTINUOUS := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous
corner_lib_tt   := .lib $(MODELS) tt
corner_lib_slow := .lib $(MODELS) ss\n.include $(CONTINUOUS)/parameters_res_high.spice\n.include $(CONTINUOUS)/parameters_cap_high.spice
corner_lib_fast := .lib $(MODELS) ff\n.include $(CONTINUOUS)/parameters_res_low.spice\n.include $(CONTINUOUS)/parameters_cap_low.spice
corner_op_tt    := .param vdd=1.8\n.temp 27
corner_op_slow  := .param vdd=1.71\n.temp 0
corner_op_fast  := .param vdd=1.89\n.temp 70
BLOCK_RUN := $(BUILD)/blocks/$(BENCH)-$(CORNER)

block: netlists ctrl
	@test -n "$(corner_lib_$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 1; }
	@mkdir -p $(BLOCK_RUN)
	printf '$(corner_lib_$(CORNER))\n' > $(BLOCK_RUN)/models.spice
	printf '$(corner_op_$(CORNER))\n' > $(BLOCK_RUN)/corner.spice
	cd $(BLOCK_RUN) && ngspice -b $(ROOT)/benches/blocks/$(BENCH).sp > run.log 2>&1; status=$$?; cat run.log; exit $$status

# Extract the drawn blocks for the project's own runs
extracted: netlists lvs-netlists layout
	signoff extract signoff/barzel.toml $(DRAWN)

# Run every block bench and the trimmed spectrum and pulses benches at the crossings of
# process, passives, supply and temperature, outside CI, and write doc/crossings.rst
# The drawn blocks are simulated extracted. JOBS runs go at once (four at most), and
# CROSSINGS="--case NAME --bench NAME" runs a few alone and leaves the record as it was.
JOBS ?= 4
crossings: extracted ctrl
	tclsh benches/crossings.tcl --jobs $(JOBS) $(CROSSINGS) "The runs were made by make crossings on $$(date -u +%F) from the tree of commit $$(git rev-parse --short HEAD)."

# Run COUNT mismatch samples of the ten-pulse bench at typical, outside CI, and write
# doc/mismatch.rst
COUNT ?= 200
samples: extracted ctrl
	tclsh benches/samples.tcl --jobs $(JOBS) $(COUNT) "The runs were made by make samples on $$(date -u +%F) from the tree of commit $$(git rev-parse --short HEAD)."

# Name the commit a record comes from, and say so when the tree differs from it outside the
# record itself
tree_label = the tree of commit $$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -qv ' $(1)$$' && echo ', with uncommitted changes')

# Fit the model at typical from the extracted blocks and write its parameters for the logic
# bench, which runs Icarus alone
MODEL_ARGS := tests/cases/model_tt.args
model-args: $(BUILD)/tt/header.spice $(BUILD)/tt/cells.spice
	rm -rf $(BUILD)/model-args
	SIGNOFF_HEADER=$(BUILD)/tt/header.spice SIGNOFF_NETLIST=$(BUILD)/tt/cells.spice \
	SIGNOFF_DIR=$(BUILD)/model-args SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
	tclsh benches/model.tcl --args $(MODEL_ARGS) \
	    --label "Generated by make model-args (tclsh benches/model.tcl --args $(MODEL_ARGS)) on $$(date -u +%F) from $(call tree_label,$(MODEL_ARGS))."

# Fit the model at typical from the extracted blocks and send BITS of PRBS through it, outside
# CI, and write doc/model_prbs.rst
BITS ?= 1000
model-prbs: $(BUILD)/tt/header.spice $(BUILD)/tt/cells.spice
	rm -rf $(BUILD)/model-prbs
	SIGNOFF_HEADER=$(BUILD)/tt/header.spice SIGNOFF_NETLIST=$(BUILD)/tt/cells.spice \
	SIGNOFF_DIR=$(BUILD)/model-prbs SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
	tclsh benches/model.tcl --prbs $(BITS) --record doc/model_prbs.rst \
	    --label "The run was made by make model-prbs BITS=$(BITS) on $$(date -u +%F) from $(call tree_label,doc/model_prbs.rst)."

# Fit the model at each process with the supply and temperature extremes and the search
# point, read its carrier at every trim code beside the transistors', outside CI, and write
# doc/model_sweep.rst. MODEL_JOBS runs go at once (four at most, default 2).
MODEL_JOBS ?= 2
model-sweep: extracted
	tclsh benches/model_sweep.tcl --jobs $(MODEL_JOBS) \
	    "The runs were made by make model-sweep on $$(date -u +%F) from $(call tree_label,doc/model_sweep.rst)."

# Tests of the project's own measurements
unit:
	@mkdir -p $(BUILD)
	tclsh tests/run.tcl > $(BUILD)/unit.log 2>&1; status=$$?; cat $(BUILD)/unit.log; exit $$status

# Controller reset test and testbench in Icarus
logic:
	bash tests/logic/run.sh

# Controller place and route with the stock flow
flow:
	bash flow/run.sh

# Sign-off on every configuration
signoff: netlists ctrl lvs-netlists layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# Write the datasheet's tables and curves from the last signoff run, which RUN names
RUN ?= the signoff run of the tree of commit $$(git rev-parse --short HEAD)
datasheet:
	tclsh doc/datasheet.tcl $(BUILD)/signoff doc/datasheet.rst $(BUILD)/datasheet doc "$(RUN)"

# Everything that CI runs
# The datasheet's tables and curves are written once more into build/ from this run's figures.
test:
	@mkdir -p $(BUILD)/datasheet
	$(MAKE) unit
	$(MAKE) signoff
	cp doc/datasheet.rst $(BUILD)/datasheet/datasheet.rst
	tclsh doc/datasheet.tcl $(BUILD)/signoff $(BUILD)/datasheet/datasheet.rst $(BUILD)/datasheet $(BUILD)/datasheet "this run"
	@tail -n 1 $(BUILD)/unit.log

clean:
	rm -rf $(BUILD)
