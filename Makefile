SHELL := bash
.SHELLFLAGS := -e -o pipefail -c

CORNER ?= tt
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := $(wildcard rtl/*.sv)
BOOST_TABLE := build/rtl/boost_table.svh
IVERILOG := iverilog -g2012 -Wall -Wno-timescale -I build/rtl
LOGIC_TESTS := rx_gearbox rx_prbs_check rx_offset_cal rx_adapt rx_core
LATCHES := t:$$*latch* t:$$_DLATCH* t:$$_DLATCHSR* t:$$_SR_* t:$$sr
LAYOUTS := ctle_stage1 ctle_stage2
GDS := $(LAYOUTS:%=build/layout/%.gds)
AROUND_CTLE := bias_gen dfe_summer rx_esd rx_term slicer
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup netlist models gds layout lane test slicer-tap slicer-dac slicer-trim ctle-ac crossed model agreement wake plots clean lint synth reset-test logic-tests logic-bench

all: netlist models gds build/bench/around_ctle.spice

# The tools that the lane and the tests run, the kit, and the Python packages of
# requirements.txt, which pip installs where one is missing. .ci/run installs the same list.
TOOLS := signoff ngspice xschem verilator iverilog vvp magic

setup:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "setup: $$tool is not on the PATH; install it as the README says"; exit 1; }; done
	@test -f "$(XSCHEMRC)" || { echo "setup: no SKY130 kit at PDK_ROOT=$(PDK_ROOT) (no $(XSCHEMRC))"; exit 1; }
	@$(PYTHON) -c 'import importlib.metadata as m; [m.version(name) for name in open("requirements.txt").read().split()]' 2>/dev/null || { \
	  echo "setup: installing the Python packages of requirements.txt with pip"; \
	  $(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt || { echo "setup: pip could not install the packages of requirements.txt; install them and run make again"; exit 1; }; }

netlist: $(NETLISTS)

# the model's two testbenches, built once for every bench and test that runs them; each is
# rebuilt only when one of its sources is newer
models: setup
	$(PYTHON) -m mesorx.build_testbenches

# xschem exits 0 with no netlist where HOME has no .xschem folder, and may cut a
# netlist short when many start at once, so make the folder and check the result
build/xschem/%.spice: cells/%.sch | setup
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ && grep -q '^\*\*\.ends' $@ || { echo "xschem gave no complete netlist for $*"; exit 1; }

# each drawn stage is built by its script in a folder of its own. Magic loads a cell that is
# already on disk in place of a new one, so the folder is emptied first; it reports an error in a
# script only in its log and stops there, so the GDS must exist afterwards.
gds: $(GDS)

build/layout/%.gds: layout/%.tcl
	rm -rf $@ build/layout/$*
	@mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl >../$*.log 2>&1
	@! grep -i 'error' build/layout/$*.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# the cells that signoff/ctle.toml's bench runs around the drawn stages, as plain subcircuits:
# a listed cell without a layout would leave its row met on the schematic only
build/bench/around_ctle.spice: $(AROUND_CTLE:%=build/xschem/%.spice)
	@mkdir -p build/bench
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ >$@
	@test $$(grep -c '^\.subckt ' $@) -eq $(words $(AROUND_CTLE)) || { echo "$@ does not hold $(words $(AROUND_CTLE)) subcircuits"; exit 1; }

# DRC, LVS and extraction of both stages by signoff, and the picture of the layout
layout: netlist gds
	signoff run signoff/ctle.toml --only drc,lvs,pex
	klayout -zz -r layout/plot.py -rd out=doc/plots/ctle_layout.png

lane: setup netlist gds models
	signoff sim signoff/mesorx.toml lane --corner $(CORNER)

slicer-tap: netlist gds
	signoff sim signoff/mesorx.toml slicer_tap --corner ss

slicer-dac: netlist gds
	signoff sim signoff/mesorx.toml slicer_dac_step --corner $(CORNER)

# the 20 mismatch samples of the slicer_offset row, two at a time
slicer-trim: netlist gds
	signoff sim -j 2 signoff/mesorx.toml slicer_trim --corner tt

# with CODE, the boost at that code on the model's temperature grid, outside CI
TEMPERATURES := -40,-10,27,95,125

ctle-ac: netlist gds
ifdef CODE
	signoff sim signoff/mesorx.toml ctle_ac --corner $(CORNER) --at temp=$(TEMPERATURES) >build/ctle_ac.log
	$(PYTHON) -m mesorx.boost_temperature --code $(CODE) --corner $(CORNER)
else
	signoff sim signoff/mesorx.toml ctle_ac --corner $(CORNER)
endif

# one bench at the crossed corners, outside CI
crossed: netlist gds
	$(PYTHON) -m mesorx.crossed $(BENCH)

# characterise the model at the corner's own temperature and supply and run it open loop, outside CI
model: netlist gds models
	$(PYTHON) -m mesorx.model configure
	signoff sim build/model/mesorx.toml model_open --corner $(CORNER)

# the model bench at one corner: characterisation of both ends of the wake step, phase sweep,
# training and the wake case, outside CI
wake: netlist gds models
	signoff sim signoff/mesorx.toml model --corner $(CORNER)

# the model's summer eye against a short transistor run of the same bits
agreement: netlist gds models
	$(PYTHON) -m mesorx.model configure
	signoff sim build/model/mesorx.toml model_agreement --corner $(CORNER)

test: setup netlist models lint reset-test logic-tests
	$(PYTHON) -m pytest -q tests

# the boost decoder is generated from the CTLE code table, which is its only source
$(BOOST_TABLE): spice/ctle_codes.csv mesorx/boost_table.py
	$(PYTHON) -m mesorx.boost_table $< $@

build/rtl/prbs%.txt: mesorx/prbs.py mesorx/rtl_vectors.py
	$(PYTHON) -m mesorx.rtl_vectors $* $@

lint: $(BOOST_TABLE)
	verilator --lint-only -Wall -Ibuild/rtl --top-module rx_core $(RTL)

# yosys stops with an error on any latch
synth: $(BOOST_TABLE)
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p 'read_slang -I build/rtl --top rx_core $(RTL); synth -flatten -top rx_core; tee -q -o build/rtl/latches.txt select -count $(LATCHES); select -assert-none $(LATCHES); tee -q -o build/rtl/synth.txt stat'
	@echo "latches = $$(grep -o '^[0-9]*' build/rtl/latches.txt)"

reset-test: $(BOOST_TABLE)
	$(IVERILOG) -o build/rtl/reset_test.vvp tests/rtl/reset_test.sv $(RTL)
	vvp -n build/rtl/reset_test.vvp | tee build/rtl/reset_test.log
	grep -q '^reset_unknown_outputs = 0$$' build/rtl/reset_test.log

# the self-checking logic bench, closed around the model characterised at tt, and the reset test
logic-bench: netlist gds models
	signoff sim signoff/mesorx.toml logic --corner tt

logic-tests: $(BOOST_TABLE) build/rtl/prbs7.txt build/rtl/prbs31.txt
	for test in $(LOGIC_TESTS); do \
	  $(IVERILOG) -o build/rtl/$$test.vvp tests/rtl/$${test}_test.sv $(RTL); \
	  vvp -n build/rtl/$$test.vvp | tee build/rtl/$$test.log; \
	  grep -q "^PASS $$test" build/rtl/$$test.log; \
	done

# the eye comes from the waveforms of the last make lane CORNER=tt, the training trace from the
# last make wake CORNER=tt
LANE_RUN ?= build/signoff/mesorx.sim.lane/spec/lane/tt
MODEL_RUN ?= build/signoff/mesorx.sim.model/spec/model/tt

plots: setup
	@test -f $(LANE_RUN)/lane.waves.txt || { echo "plots: no waveforms in $(LANE_RUN); run make lane CORNER=tt first"; exit 1; }
	@test -f $(MODEL_RUN)/wake/trace.txt || { echo "plots: no trace in $(MODEL_RUN); run make wake CORNER=tt first"; exit 1; }
	$(PYTHON) -m mesorx.plots channel
	$(PYTHON) -m mesorx.plots eye $(LANE_RUN)
	$(PYTHON) -m mesorx.plots trace $(MODEL_RUN)

clean:
	rm -rf build
