PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT ?= klayout
XSCHEM ?= xschem
MAGIC ?= magic
BUILD := build
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all cells netlist layout lef check-layout signoff model test draw kit-lvs datasheet docs clean

all: signoff model

# every catalogue cell as GDS and SPICE
cells:
	$(KLAYOUT) -zz -r scripts/build_catalog.py -rd out=$(BUILD)

# the pga schematic as a subcircuit in the symbol's port order, and its LVS netlist view
netlist: $(BUILD)/pga/pga.spice $(BUILD)/cdl/pga.cdl

$(BUILD)/pga/pga.spice: blocks/pga/pga.sch blocks/pga/pga.sym
	mkdir -p $(BUILD)/pga $(HOME)/.xschem
	PDK=ihp-sg13g2 $(XSCHEM) -n -s -q --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
		--tcl "set top_is_subckt 1" -o $(BUILD)/pga -N pga.spice blocks/pga/pga.sch
	grep -q '^\.subckt pga vdd vss inp inn outp outn g0 g1 g2 pd ibias$$' $@

# xschem writes the kit's devices as subcircuit calls (XM, XR), which the kit's LVS deck reads as M and R
$(BUILD)/cdl/pga.cdl: $(BUILD)/pga/pga.spice
	mkdir -p $(BUILD)/cdl
	{ echo "* written by make from xschem's netlist of blocks/pga/pga.sch, for the kit's KLayout LVS"; \
		sed -e '/^\*\*/d' -e 's/^X\([MR]\)/\1/' $<; } >$@.part
	! grep -q '^X' $@.part
	mv $@.part $@

# the pga from its primitives, with every size read from blocks/pga/sizing.json
layout: $(BUILD)/gds/pga.gds

$(BUILD)/gds/pga.gds: blocks/pga/layout.py blocks/pga/sizing.json $(wildcard ganlay/*.py ganlay/primitives/*.py)
	$(KLAYOUT) -zz -r blocks/pga/layout.py -rd out=$(BUILD)
	test -s $@

# the pga's LEF abstract, of which views/pga.lef is the committed copy
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
lef: $(BUILD)/lef/pga.lef

$(BUILD)/lef/pga.lef: $(BUILD)/gds/pga.gds scripts/lef.tcl
	mkdir -p $(BUILD)/lef
	rm -f $@
	LEF_GDS=$< LEF_OUT=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/lef.tcl </dev/null
	test -s $@

check-layout: cells layout
	$(PYTHON) -m ganlay.layout_check --gds-dir $(BUILD)/gds
	$(PYTHON) -m ganlay.layout_check --catalog blocks/pga/checks.py --gds $(BUILD)/gds/pga.gds --top pga

# the behavioural model, written by its generator from the extracted point results and compiled for ngspice's osdi loader
model: $(BUILD)/model/pga.osdi

views/pga.va: views/pga_model.py blocks/pga/cace/results/extracted-point.csv blocks/pga/sizing.json scripts/datasheet.py benches/pga/wake.py
	$(PYTHON) views/pga_model.py

$(BUILD)/model/pga.osdi: views/pga.va
	mkdir -p $(BUILD)/model
	openvaf views/pga.va -o $@

# the verdict is the last line; only SIGNOFF PASS is signed off
signoff: cells netlist layout lef
	signoff run signoff/primitives.toml
	signoff run signoff/pga.toml

test: check-layout signoff
	$(PYTHON) -m pytest -q tests

# random legal sizes of every primitive, judged whole by signoff; a score, never a gate of CI
draw:
	@test -n "$(SEED)" -a -n "$(COUNT)" || { echo "make draw SEED=n COUNT=n"; exit 2; }
	rm -rf $(BUILD)/draw
	$(KLAYOUT) -zz -r scripts/draw.py -rd seed=$(SEED) -rd count=$(COUNT) -rd out=$(BUILD)/draw
	$(PYTHON) -m ganlay.layout_check --catalog $(BUILD)/draw/catalog.py --gds-dir $(BUILD)/draw/gds
	signoff run $(BUILD)/draw/primitives.toml

# the kit's KLayout LVS deck on every catalogue cell, or on a draw with BUILD=build/draw; a record, never run by CI
kit-lvs:
	PYTHON=$(PYTHON) sh scripts/kit_lvs.sh $(BUILD)

# the cace grid and the monte carlo samples on both netlists, outside CI; every chunk rewrites its table in
# blocks/pga/cace/results, and both datasheets are written from all of them
JOBS ?= 2
CHUNKS ?= tt ss ff sf fs mismatch
NETLISTS ?= schematic extracted
datasheet: netlist layout
	signoff extract signoff/pga.toml pga
	for netlist in $(NETLISTS); do for chunk in $(CHUNKS); do \
		$(PYTHON) scripts/cace_grid.py --netlist $$netlist --chunk $$chunk --jobs $(JOBS) || exit 1; done; done
	$(PYTHON) scripts/datasheet.py
	$(PYTHON) scripts/pga_datasheet.py

# the grid datasheet and the user datasheet from the committed results, without simulating
docs:
	$(PYTHON) scripts/datasheet.py
	$(PYTHON) scripts/pga_datasheet.py

clean:
	rm -rf $(BUILD)
