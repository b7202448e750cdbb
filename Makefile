# Column build
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds the sky130A kit)
endif
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# parameter file, and a folder for a candidate's netlists, testbenches and layouts
PARAMS ?= design/params.tcl
OUT ?=
VIEWS := $(if $(strip $(OUT)),$(OUT)/)
LAYOUT_OUT := $(if $(strip $(OUT)),$(OUT),build)
SHARED := $(PARAMS) design/layout.tcl

CELLS := pixel pixel_tile conveyor
SCHEMATICS := $(CELLS:%=$(VIEWS)netlist/%.spice)
BENCHES := $(addprefix $(VIEWS)benches/,reset.spice quiescent.spice rin.spice transfer.spice fpn.spice step.spice settle.spice noise.spice model_transfer.spice model_step.spice)
LAYOUTS := $(CELLS:%=$(LAYOUT_OUT)/mag/%.mag)
LEF_CELLS := pixel_tile conveyor
LEFS := $(LEF_CELLS:%=$(LAYOUT_OUT)/lef/%.lef)

# Python packages of pyproject.toml, installed again when it changes; the package itself is installed
# editable, so pixel-sizer runs this checkout's modules and an edit needs no install
PYTHON_STAMP := build/python.stamp

.PHONY: all size netlist layout lef veriloga datasheet devices lookup predict guard-ring mc mc-setup mc-shard mc-summary signoff report test clean

# size the column from its targets, then netlist, draw and predict what was sized
all: $(PYTHON_STAMP)
	$(MAKE) size
	$(MAKE) netlist layout predict veriloga lef

$(PYTHON_STAMP): pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

# design/params.tcl from design/targets.toml, the look-up table and the layout's figures; an equal file is left untouched
size: $(PYTHON_STAMP)
	$(PYTHON) -m pixel_sizer.cli size

# schematics and testbenches through xschem
netlist: $(SCHEMATICS) $(BENCHES)

$(VIEWS)netlist/%.spice: xschem/%.sch xschem/%.sym $(filter-out xschem/tb_%,$(wildcard xschem/*.sch xschem/*.sym)) $(SHARED) scripts/netlist.sh
	sh scripts/netlist.sh $< $@ $(PARAMS)

$(VIEWS)benches/%.spice: xschem/tb_%.sch $(filter-out xschem/tb_%,$(wildcard xschem/*.sch xschem/*.sym)) $(SHARED) scripts/netlist.sh pixel_sizer/params.py
	sh scripts/netlist.sh $< $@ $(PARAMS)

# Magic layouts from Tcl, which read PARAMS and OUT from the environment
layout: $(LAYOUTS)

$(LAYOUT_OUT)/mag/%.mag: layout/%.tcl layout/draw.tcl xschem/%.sym $(SHARED)
	mkdir -p $(LAYOUT_OUT)/mag $(LAYOUT_OUT)/gds
	PARAMS=$(PARAMS) OUT=$(LAYOUT_OUT) $(MAGIC) layout/$*.tcl </dev/null
	@echo "layout: wrote $(LAYOUT_OUT)/mag/$*.mag and $(LAYOUT_OUT)/gds/$*.gds"

$(LAYOUT_OUT)/mag/pixel_tile.mag: $(LAYOUT_OUT)/mag/pixel.mag

# Verilog-A column model: its parameters from the device table, compiled by OpenVAF
OSDI := build/veriloga/column.osdi
veriloga: veriloga/column_tt.spice $(OSDI)

veriloga/column_tt.spice: design/params.tcl design/layout.tcl data/devices.json $(PYTHON_STAMP)
	$(PYTHON) -m pixel_sizer.cli veriloga

$(OSDI): veriloga/column.va
	mkdir -p build/veriloga
	openvaf $< -o $@

# LEF abstracts from the built cells; without OUT, also the committed copies in lef/
lef: $(LEFS)
	$(if $(strip $(OUT)),,mkdir -p lef && cp $(LEFS) lef/ && echo "lef: copied $(LEFS) to lef/")

$(LAYOUT_OUT)/lef/%.lef: $(LAYOUT_OUT)/mag/%.mag layout/lef.tcl
	mkdir -p $(LAYOUT_OUT)/lef
	CELL=$* OUT=$(LAYOUT_OUT) $(MAGIC) layout/lef.tcl </dev/null

# p+ guard ring of the conveyor on the GDS that Magic wrote
guard-ring: $(LAYOUT_OUT)/mag/conveyor.mag
	$(PYTHON) checks/guard_ring.py $(LAYOUT_OUT)/gds/conveyor.gds

# device table from the kit's models at every corner at the sizes and biases of design/params.tcl, rerun after any of them changes
devices: $(PYTHON_STAMP)
	$(PYTHON) -m pixel_sizer.cli extract --corners all

# size-independent look-up table for the sizer at every corner, rerun after the kit or pixel_sizer/lookup*.py changes
lookup: $(PYTHON_STAMP)
	$(PYTHON) -m pixel_sizer.cli lookup --corners all --jobs 2

# predicted figures from the parameter file and the device table
predict: design/predicted.csv

design/predicted.csv: design/params.tcl design/layout.tcl data/devices.json data/lookup.json $(PYTHON_STAMP)
	$(PYTHON) -m pixel_sizer.cli predict

# Monte Carlo of the fpn testbench: SAMPLES fixed seeds from 1, JOBS workers of one ngspice thread each, on the
# extracted cells, or on the schematic netlists with MC_CELLS=schematic; a shard is mc-shard SEEDS=FIRST-LAST
SAMPLES ?= 300
JOBS ?= 2
MC_CELLS ?= extracted
MC := $(LAYOUT_OUT)/mc
MC_VARS := -D layouts=$(LAYOUT_OUT) -D netlists=$(VIEWS)netlist -D benches=$(VIEWS)benches
MC_EXTRACTED := $(if $(filter extracted,$(MC_CELLS)),--extracted $(MC)/extracted,$(if $(filter schematic,$(MC_CELLS)),,$(error MC_CELLS is extracted or schematic, not $(MC_CELLS))))

mc: mc-setup
	$(MAKE) mc-shard SEEDS=1-$(SAMPLES)
	$(MAKE) mc-summary SEEDS=1-$(SAMPLES)

# the cells, and the 40-sample sign-off figures through signoff sim (exit 1 is a missed row, which mc-summary still reads)
mc-setup: $(PYTHON_STAMP) netlist layout
	rm -rf $(MC)
	mkdir -p $(MC)
	$(if $(MC_EXTRACTED),signoff extract signoff/column.toml pixel_tile conveyor $(MC_VARS) -j $(JOBS) --out $(MC)/extract --to $(MC)/extracted)
	signoff sim signoff/column.toml fpn --corner tt -j $(JOBS) $(MC_VARS) $(if $(MC_EXTRACTED),,--schematic) --out $(MC)/signoff || [ $$? -eq 1 ]

mc-shard: $(PYTHON_STAMP)
	$(PYTHON) -m pixel_sizer.cli mc run --bench $(VIEWS)benches/fpn.spice --params $(PARAMS) $(MC_EXTRACTED) --seeds $(SEEDS) --jobs $(JOBS) --out $(MC)

mc-summary: $(PYTHON_STAMP)
	$(PYTHON) -m pixel_sizer.cli mc summary --seeds $(SEEDS) --out $(MC) --signoff $(MC)/signoff/spec/values.csv

signoff: netlist layout $(LEFS)
	signoff run signoff/column.toml

# doc/datasheet.md and doc/datasheet/*.png from a signoff run (make signoff) and a make mc run
datasheet: $(PYTHON_STAMP)
	$(PYTHON) -m pixel_sizer.cli datasheet

# worst point of each measured row beside its prediction, from the last signoff run
report: $(PYTHON_STAMP)
	$(PYTHON) -m pixel_sizer.cli worst --output build/report/worst.md

test: $(PYTHON_STAMP) netlist layout $(LEFS)
	$(PYTHON) checks/guard_ring.py build/gds/conveyor.gds
	$(PYTHON) -m pytest -q tests
	signoff run signoff/column.toml
	$(PYTHON) -m pixel_sizer.cli worst --output build/report/worst.md

clean:
	rm -rf build
