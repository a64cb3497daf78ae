# ==========================================================================
# Makefile  build, views and tests of SumCellTestChip
# ==========================================================================

CXX        ?= g++
CXXFLAGS   ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic -Werror
PYTHON_EXE ?= /opt/eda/bin/python3
VENV       ?= build/venv
PYTHON     := $(VENV)/bin/python

CELLS       := su_xnx2_1 su_fa_1 su_latbit_1
CORNERS     := typ_1p20V_25C slow_1p08V_125C
HEADERS     := $(wildcard src/*.hpp)
LIB_SOURCES := $(filter-out src/main.cpp,$(wildcard src/*.cpp))
OBJECTS     := $(LIB_SOURCES:src/%.cpp=build/obj/%.o)
TEST_OBJECTS := $(patsubst tests/unit/%.cpp,build/obj/tests/%.o,$(wildcard tests/unit/*.cpp))

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

# nproc follows OMP_NUM_THREADS, which holds ngspice to one thread
CORES         := $(shell env -u OMP_NUM_THREADS nproc)
FLOW_HOME     ?= /opt/orfs/flow
BLOCK_CORES   ?= $(CORES)
BLOCK_RESULTS := results/ihp-sg13g2/su_block/base
BLOCK_CELLS   := $(shell sed -n 's/^BLOCK_CELLS *= *//p' block/config.mk)
BLOCK_INPUTS  := build/netlist/su_block.v $(BLOCK_CELLS:%=build/gds/%.gds) $(BLOCK_CELLS:%=lef/%.lef) \
                 lib/sumcell_typ_1p20V_25C.lib $(wildcard block/*)

.PHONY: all views extract char update-views datasheet datasheet-check block block-synth block-sim venv test \
        unit unit-cpp unit-python readback area signoff cross skew clean

all: views char block

# --------------------------------------------------------------------------
# Generator and views
# --------------------------------------------------------------------------

# one object a source, so that make -j compiles them side by side
build/obj/%.o: src/%.cpp $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -c -o $@ $<

build/obj/tests/%.o: tests/unit/%.cpp $(HEADERS) $(wildcard tests/unit/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Isrc -Itests/unit -c -o $@ $<

build/bin/sumcell: $(OBJECTS) build/obj/main.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

build/bin/unit_tests: $(OBJECTS) $(TEST_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

# each cell is drawn again only when its schematic, the rule table or the drawing code changed, so
# that a change to the characteriser or the block does not draw su_fa_1 again
LAYOUT_OBJECTS := $(patsubst %,build/obj/%.o,main cdl cells devices engine gds geometry lef place route rules)

views: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(LAYOUT_OBJECTS) rules/sg13g2_rules.tsv cells/%.cdl | build/bin/sumcell
	build/bin/sumcell build --rules rules/sg13g2_rules.tsv --cells cells --out build $*

# --------------------------------------------------------------------------
# Characterisation
# --------------------------------------------------------------------------

# the netlists that signoff simulates
extract: views
	signoff extract signoff/sumcell.toml $(CELLS)

CHAR_FLAGS ?=

char: extract
	build/bin/sumcell char --limits signoff/sumcell.limits.toml --extracted build/extracted --lef build/lef \
		--out build $(CHAR_FLAGS) $(CELLS)

# committed views after a change to a recipe, a schematic or the characteriser; a corner that
# CHAR_FLAGS leaves out keeps its Liberty
update-views: views char
	cp $(CELLS:%=build/lef/%.lef) lef/
	for corner in $(CORNERS); do \
		[ ! -f build/lib/sumcell_$$corner.lib ] || cp build/lib/sumcell_$$corner.lib lib/; \
	done
	cp $(CELLS:%=build/verilog/%.v) verilog/

# --------------------------------------------------------------------------
# Routed block
# --------------------------------------------------------------------------

build/netlist/su_block.v: build/bin/sumcell
	build/bin/sumcell block --out $@

# OpenROAD-flow-scripts on block/config.mk in the folder $(1) up to the target $(2); the flow
# sets its own thread counts, and its steps run one at a time, as it expects
orfs = rm -rf $(1) && env -u OMP_NUM_THREADS $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk PROJECT_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/$(1) \
	NUM_CORES=$(BLOCK_CORES) $(2)

# from a fresh folder; signoff's routed check reads the copies at its top
build/block/6_final.gds: $(BLOCK_INPUTS)
	$(call orfs,build/block,finish)
	cp $(addprefix build/block/$(BLOCK_RESULTS)/6_final.,odb v gds) build/block/

block: block-sim

# the routed netlist in the scan testbench
block-sim: build/block/6_final.gds
	bash tests/block_sim.sh build/block/6_final.v build/block_sim/routed

# synthesis alone and its netlist in the scan testbench
block-synth: build/netlist/su_block.v
	$(call orfs,build/block_synth,synth)
	bash tests/block_sim.sh build/block_synth/$(BLOCK_RESULTS)/1_2_yosys.v build/block_sim/synth

# --------------------------------------------------------------------------
# Datasheets
# --------------------------------------------------------------------------

# the one-page datasheet with its plot and picture, and the generated part of the design notes, from
# the committed Liberty and LEF, the drawn GDS and the bench results of the last signoff run
datasheet: build/bin/sumcell views
	for cell in $(CELLS); do \
		build/bin/sumcell datasheet $$cell && build/bin/sumcell notes $$cell && \
		$(PYTHON_EXE) doc/draw_cell.py build/gds/$$cell.gds doc/datasheets/$$cell.png || exit 1; \
	done

# the committed pages, plots and design notes against those written from this run, and each page
# printed on A4; the picture is drawn again but not compared, because its pixels follow the renderer
datasheet-check: build/bin/sumcell views
	for cell in $(CELLS); do \
		build/bin/sumcell datasheet --out build/datasheets $$cell && \
		diff -u doc/datasheets/$$cell.md build/datasheets/$$cell.md && \
		diff -u doc/datasheets/$${cell}_delay.svg build/datasheets/$${cell}_delay.svg && \
		build/bin/sumcell notes --out build/datasheets/$${cell}_notes.md $$cell && \
		diff -u doc/$$cell.md build/datasheets/$${cell}_notes.md && \
		$(PYTHON_EXE) doc/draw_cell.py build/gds/$$cell.gds build/datasheets/$$cell.png || exit 1; \
	done
	bash tests/page_check.sh $(CELLS:%=build/datasheets/%.md)

# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------

$(PYTHON): requirements.txt
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@touch $@

venv: $(PYTHON)

unit: unit-cpp unit-python

unit-cpp: build/bin/unit_tests
	build/bin/unit_tests

unit-python: build/bin/sumcell $(PYTHON)
	$(PYTHON) -m pytest -q tests/unit

readback: views $(PYTHON)
	$(PYTHON) tests/readback.py --all build

# stands in for the spec's area rows, whose figure signoff takes from the bounding box of every layer
area: views $(PYTHON)
	$(PYTHON) tests/area_check.py --limits signoff/sumcell.limits.toml --gds build/gds --lef lef \
		--pending signoff/pending $(CELLS)

signoff: views build/block/6_final.gds
	signoff run signoff/sumcell.toml

# second simulation and hand calculation of the bench figures signoff reported
cross: $(PYTHON)
	$(PYTHON) tests/cross_check.py
	$(PYTHON) tests/hand_power.py
	$(PYTHON) tests/sta_check.py
	$(PYTHON) tests/energy_check.py
	$(PYTHON) tests/ripple_check.py
	$(PYTHON) tests/tristate_check.py
	$(PYTHON) tests/latbit_check.py

# outside the specification: gates the skewed cases that the sized cells clear, prints the other misses
skew:
	bash tests/skew_probe.sh

# each stage with its minutes, for the CI log
stage = @start=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; \
	echo "stage $(2): $$(awk -v s=$$(( $$(date +%s) - start )) 'BEGIN { printf "%.1f", s / 60 }') min"

test:
	$(call stage,-j$(CORES) --output-sync=target unit readback area block-synth block-sim,unit and read-back tests and the block's synthesis)
	$(call stage,signoff,sign-off)
	$(call stage,cross datasheet-check,second simulations and datasheet)
	$(call stage,skew,skewed corners probe)

clean:
	rm -rf build
