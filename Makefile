SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/pumrix.toml
NETLIST := build/netlist
LAYOUT := build/layout
ANALOG_CELLS := bias preamp servo gain_core comparator track_hold out_buffer clock_gen
# the stages once more on their own, for the loop-gain bench, which breaks each loop inside a stage
STAGE_CELLS := gain_stage9 gain_stage3 gain_stage1
XSCHEM_HOME := $(CURDIR)/build/xschem_home
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# operating point for make channel, enc and aggressor
CORNER ?= tt
VDD ?=
T ?=
Q ?= 0.5p

.PHONY: all setup netlists layout layout-plot test logic channel enc aggressor inl inl-phases model signoff flow clean \
        plots tables power-split power-table
all: netlists

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# the channel benches simulate the drawn gain core, so its GDS is built with the netlists
netlists: $(ANALOG_CELLS:%=$(NETLIST)/%.spice) $(STAGE_CELLS:%=$(NETLIST)/%.spice) $(NETLIST)/range_select.spice \
          $(LAYOUT)/gain_core.gds

# gain core layout, drawn by magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(LAYOUT)/gain_core.gds

$(LAYOUT)/gain_core.gds: layout/gain_core.tcl
	@mkdir -p $(LAYOUT) $(XSCHEM_HOME)
	rm -f $@
	HOME=$(XSCHEM_HOME) magic -dnull -noconsole -rcfile $(MAGICRC) layout/gain_core.tcl > $(LAYOUT)/gain_core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see $(LAYOUT)/gain_core.log)"; exit 1; }

layout-plot: $(LAYOUT)/gain_core.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< doc/gain_core_layout.png

# range selection, synthesised to the kit's cells and netlisted with their transistors
SYNTH := build/synth
TYPICAL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RANGE_SELECT_PORTS := VDD VSS clk_decide rst_n cmp9 cmp3 force force_range1 force_range0 range1 range0 sel9 sel3 sel1 bank

# yosys scripts do not expand $$PDK_ROOT, so the Liberty is linked in
$(SYNTH)/range_select.v: rtl/range_select.sv rtl/synth.ys
	@mkdir -p $(SYNTH)
	ln -sf $(TYPICAL_LIBERTY) $(SYNTH)/
	yosys -q -l $(SYNTH)/range_select.log -s rtl/synth.ys

$(NETLIST)/range_select.spice: $(SYNTH)/range_select.v tools/netlist_logic.py
	@mkdir -p $(NETLIST)
	python3 tools/netlist_logic.py $< $(KIT_SPICE) $@ --ports "$(RANGE_SELECT_PORTS)"

# xschem wants a ~/.xschem even with an empty HOME
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(NETLIST) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/$(NETLIST) -N $*.spice $(CURDIR)/$< > $(NETLIST)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit $* (see $(NETLIST)/$*.log)"; exit 1; }

test: setup netlists logic
	$(PYTHON) -m pytest -q tests

# the bench prints its failure count as a figure, so the count is checked here
logic:
	@mkdir -p build/logic
	bash tests/logic/run.sh | tee build/logic/summary.txt
	@grep -qx 'failures = 0' build/logic/summary.txt

# one bench at one operating point, through signoff
SIM = signoff sim $(CONFIG) $(1) --corner $(SIGNOFF_CORNER) $(AT) --out build/sim/$(1)

channel enc aggressor inl: setup netlists operating-point
	$(call SIM,$@)

# the inl bench at five phases of the 25 ns clock, too long a sweep for CI
inl-phases: setup netlists operating-point
	signoff sim $(CONFIG) inl --corner $(SIGNOFF_CORNER) $(AT) --at phase=0,5n,10n,15n,20n -j 5 --out build/sim/inl_phases

model: setup netlists operating-point
	$(call SIM,model)
	$(PYTHON) -m pumrix.model --charge $(Q) --parameters build/sim/model/spec/model/$(SIGNOFF_CORNER)/parameters.json

signoff: setup netlists
	signoff run $(CONFIG)

# datasheet plots and tables, from the spec folders of a sign-off run
RUN ?= build/signoff/pumrix/spec
CORE_RUN ?= build/signoff/gain_core/spec
RUN_NAME ?= signoff run signoff/pumrix.toml
CORE_RUN_NAME ?= signoff run signoff/gain_core.toml
POWER_RUN ?= build/sim/power_split/spec/power_split/tt
TABLE_ROWS := signoff/pumrix.limits.toml signoff/pumrix.toml

plots: setup
	$(PYTHON) tools/plots.py $(RUN)

tables: setup
	{ echo ".. written by make tables (tools/results_table.py) from the values.csv of the pumrix sign-off run"; echo; \
	  $(PYTHON) tools/results_table.py $(RUN)/values.csv $(RUN) $(TABLE_ROWS) --rst "Results by corner, $(RUN_NAME)"; } > doc/results.rst.new && mv doc/results.rst.new doc/results.rst
	{ echo ".. written by make tables (tools/results_table.py) from the values.csv of the gain_core sign-off run"; echo; \
	  $(PYTHON) tools/results_table.py $(CORE_RUN)/values.csv $(CORE_RUN) signoff/gain_core.limits.toml signoff/gain_core.toml \
	    --rst "Drawn gain core, $(CORE_RUN_NAME)"; } > doc/core_results.rst.new && mv doc/core_results.rst.new doc/core_results.rst
	{ echo ".. written by make tables (tools/datasheet_tables.py) from the channel and inl runs of the pumrix sign-off run"; echo; \
	  $(PYTHON) tools/datasheet_tables.py --name "$(RUN_NAME)" conversion $(RUN); } > doc/conversion.rst.new && mv doc/conversion.rst.new doc/conversion.rst
	{ echo ".. written by make tables (tools/datasheet_tables.py) from the enc and model runs of the pumrix sign-off run"; echo; \
	  $(PYTHON) tools/datasheet_tables.py --name "$(RUN_NAME)" enc $(RUN); } > doc/enc_budget.rst.new && mv doc/enc_budget.rst.new doc/enc_budget.rst

# supply current of each block, at tt only
power-split: setup netlists
	signoff sim $(CONFIG) power_split --corner tt --out build/sim/power_split

power-table: setup
	{ echo ".. written by make power-table (tools/datasheet_tables.py) from the power_split run and the pumrix sign-off run"; echo; \
	  $(PYTHON) tools/datasheet_tables.py --name "make power-split (extracted gain core)" power $(POWER_RUN) \
	    $(RUN)/values.csv --row-name "$(RUN_NAME)"; } > doc/power_budget.rst.new && mv doc/power_budget.rst.new doc/power_budget.rst

flow:
	bash flow/run.sh

clean:
	rm -rf build spec

.PHONY: operating-point
operating-point:
	@$(PYTHON) -m pumrix.operating_point "$(CORNER)" "$(VDD)" "$(T)" > /dev/null

SIGNOFF_CORNER = $(shell $(PYTHON) -m pumrix.operating_point "$(CORNER)" "$(VDD)" "$(T)" | sed -n 1p)
AT = $(shell $(PYTHON) -m pumrix.operating_point "$(CORNER)" "$(VDD)" "$(T)" | sed -n 2p)
