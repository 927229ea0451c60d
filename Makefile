SHELL := bash
.SHELLFLAGS := -e -o pipefail -c

CORNER ?= tt
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist lane test slicer-tap slicer-dac slicer-trim ctle-ac crossed plots clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 0 with no netlist where HOME has no .xschem folder, and may cut a
# netlist short when many start at once, so make the folder and check the result
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ && grep -q '^\*\*\.ends' $@ || { echo "xschem gave no complete netlist for $*"; exit 1; }

lane: netlist
	signoff sim signoff/mesorx.toml lane --corner $(CORNER)

slicer-tap: netlist
	signoff sim signoff/mesorx.toml slicer_tap --corner ss

slicer-dac: netlist
	signoff sim signoff/mesorx.toml slicer_dac_step --corner $(CORNER)

# the 20 mismatch samples of the slicer_offset row, two at a time
slicer-trim: netlist
	signoff sim -j 2 signoff/mesorx.toml slicer_trim --corner tt

ctle-ac: netlist
	signoff sim signoff/mesorx.toml ctle_ac --corner $(CORNER)

# one bench at the crossed corners, outside CI
crossed: netlist
	$(PYTHON) -m mesorx.crossed $(BENCH)

test: netlist
	$(PYTHON) -m pytest -q tests

# the eye comes from the waveforms of the last make lane at tt
LANE_RUN ?= build/signoff/mesorx/spec/lane/tt

plots:
	$(PYTHON) -m mesorx.plots channel
	$(PYTHON) -m mesorx.plots eye $(LANE_RUN)

clean:
	rm -rf build
