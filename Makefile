# Column build
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds the sky130A kit)
endif
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := pixel pixel_tile conveyor
SCHEMATICS := $(CELLS:%=netlist/%.spice)
BENCHES := $(addprefix benches/,reset.spice quiescent.spice rin.spice transfer.spice fpn.spice step.spice)
LAYOUTS := $(CELLS:%=build/mag/%.mag)

.PHONY: all netlist layout devices lookup predict guard-ring signoff report test clean

all: netlist layout predict

# schematics and testbenches through xschem
netlist: $(SCHEMATICS) $(BENCHES)

netlist/%.spice: xschem/%.sch xschem/%.sym $(filter-out xschem/tb_%,$(wildcard xschem/*.sch xschem/*.sym)) design/params.tcl scripts/netlist.sh
	sh scripts/netlist.sh $< $@

benches/%.spice: xschem/tb_%.sch $(filter-out xschem/tb_%,$(wildcard xschem/*.sch xschem/*.sym)) design/params.tcl scripts/netlist.sh
	sh scripts/netlist.sh $< $@

# Magic layouts from Tcl
layout: $(LAYOUTS)

build/mag/pixel.mag: layout/pixel.tcl layout/draw.tcl design/params.tcl
	mkdir -p build/mag build/gds
	$(MAGIC) layout/pixel.tcl </dev/null
	@echo "layout: wrote build/mag/pixel.mag and build/gds/pixel.gds"

build/mag/pixel_tile.mag: layout/pixel_tile.tcl layout/draw.tcl build/mag/pixel.mag
	mkdir -p build/mag build/gds
	$(MAGIC) layout/pixel_tile.tcl </dev/null
	@echo "layout: wrote build/mag/pixel_tile.mag and build/gds/pixel_tile.gds"

build/mag/conveyor.mag: layout/conveyor.tcl layout/draw.tcl design/params.tcl
	mkdir -p build/mag build/gds
	$(MAGIC) layout/conveyor.tcl </dev/null
	@echo "layout: wrote build/mag/conveyor.mag and build/gds/conveyor.gds"

# p+ guard ring of the conveyor on the GDS that Magic wrote
guard-ring: build/mag/conveyor.mag
	$(PYTHON) checks/guard_ring.py build/gds/conveyor.gds

# device table from the kit's models at every corner, rerun after a size of MR, M2 or M3 changes
devices:
	$(PYTHON) -m pixel_sizer.cli extract --corners all

# size-independent look-up table for the sizer at every corner, rerun after the kit or pixel_sizer/lookup*.py changes
lookup:
	$(PYTHON) -m pixel_sizer.cli lookup --corners all --jobs 2

# predicted figures from the parameter file and the device table
predict: design/predicted.csv

design/predicted.csv: design/params.tcl data/devices.json $(wildcard pixel_sizer/*.py)
	$(PYTHON) -m pixel_sizer.cli predict

signoff: netlist layout
	signoff run signoff/column.toml

# worst point of each measured row beside its prediction
report: signoff
	$(PYTHON) -m pixel_sizer.cli worst --output build/report/worst.md

test: netlist layout
	$(PYTHON) checks/guard_ring.py build/gds/conveyor.gds
	$(PYTHON) -m pytest -q tests
	signoff run signoff/column.toml
	$(PYTHON) -m pixel_sizer.cli worst --output build/report/worst.md

clean:
	rm -rf build
