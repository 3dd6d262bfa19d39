# spoke-gates build

SHELL := /bin/bash

# The machine's default PDK names another kit, so the kit is set here.
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT

# OpenROAD flow scripts, where the machine keeps them
export FLOW_HOME ?= /opt/orfs/flow

VENV := .venv
PYTHON := $(VENV)/bin/python

# A second Python release draws the catalogue again, because float sums once
# moved shapes between releases. Unless SECOND_PYTHON names it, the build
# takes the first python3.N on PATH or in SECOND_SYSTEM whose release differs
# from its own, and fails with the list it tried when there is none.
export SECOND_PYTHON
SECOND_PICK := build/second/python
SECOND_SYSTEM := /usr/bin
SECOND_VENV := build/second/venv
CELLS := $(shell python3 -c "import sys; sys.path.insert(0, '.'); from spoke_gates.catalog import CELLS; print(' '.join(CELLS))")
SOURCES := $(filter-out spoke_gates/blocktb.py spoke_gates/secondpython.py,$(wildcard spoke_gates/*.py))
CHARACTERISER := $(wildcard spoke_gates/characterise/*.py)
STRIKER := $(wildcard spoke_gates/seu/*.py)
CORNERS := typ_1p20V_25C slow_1p08V_125C

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
MODELS := $(CELLS:%=build/verilog/%.v)

KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_and3_1 sg13g2_or3_1 sg13g2_a21o_1 sg13g2_nand3b_1

BLOCK_RESULTS := build/block/results/ihp-sg13g2/spk_pipeline_stage/base
BLOCK_SOURCES := block/config.mk block/constraint.sdc block/pipeline_stage.v

.PHONY: all gds lef extracted lib compare block seu spacing views study study-views check test second signoff clean FORCE
.DELETE_ON_ERROR:

all: gds lef lib compare block seu spacing

# Python environment
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# draw
gds: $(GDS)

build/gds/%.gds: $(SOURCES) $(VENV)/.installed
	$(PYTHON) -m spoke_gates.draw --out build/gds $*

# abstract
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/%.cdl $(VENV)/.installed
	$(PYTHON) -m spoke_gates.lef $< cells/$*.cdl $@

# extracted netlists, the ones that signoff simulates
extracted: build/extracted/.done

build/extracted/.done: $(GDS) $(CELLS:%=cells/%.cdl) signoff/spoke_gates.toml
	signoff extract signoff/spoke_gates.toml --out build/extract $(CELLS) $(KIT_CELLS)
	touch $@

# Liberty per corner and Verilog with specify blocks
lib: build/characterise/.done

build/characterise/.done: build/extracted/.done $(LEF) $(CELLS:%=cells/%.v) $(CHARACTERISER) signoff/spoke_gates.limits.toml
	$(PYTHON) -m spoke_gates.characterise
	touch $@

$(MODELS): build/characterise/.done ;

# FO4 comparison with the kit-built C-element, typical corner
compare: build/compare/table.md

build/compare/table.md: build/extracted/.done $(LEF) $(CHARACTERISER) signoff/spoke_gates.limits.toml
	$(PYTHON) -m spoke_gates.characterise.compare

# pipeline stage, placed and routed, and its testbench on both netlists
block: build/blocktb/.done

$(BLOCK_RESULTS)/6_final.odb: $(BLOCK_SOURCES) $(GDS) $(LEF) build/characterise/.done
	rm -rf build/block
	mkdir -p build/block
	start=$$(date +%s); \
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block SPOKE_CELLS="$(CELLS)" \
		> build/block/flow.log 2>&1 || { tail -40 build/block/flow.log; exit 1; }; \
	tail -24 build/block/flow.log; \
	echo "block: flow finished in $$(( $$(date +%s) - start )) s on $$(nproc) cores"

# the block testbench's watchdog, a VPI module for the vvp on PATH, with the
# compiler flags of that Icarus installation and no warning let through
build/vpi/spk_watchdog.vpi: block/spk_watchdog.c
	rm -rf build/vpi
	mkdir -p build/vpi
	$(CC) $$(iverilog-vpi --cflags) -Werror -c -o build/vpi/spk_watchdog.o $<
	$(CC) $$(iverilog-vpi --ldflags) -o $@ build/vpi/spk_watchdog.o $$(iverilog-vpi --ldlibs)

build/blocktb/.done: $(BLOCK_RESULTS)/6_final.odb block/tb_pipeline_stage.v spoke_gates/blocktb.py $(MODELS) build/vpi/spk_watchdog.vpi
	rm -rf build/blocktb
	$(PYTHON) -m spoke_gates.blocktb --netlist block/pipeline_stage.v --models build/verilog --work build/blocktb/structural
	$(PYTHON) -m spoke_gates.blocktb --netlist $(BLOCK_RESULTS)/6_final.v --models build/verilog --work build/blocktb/routed
	touch $@

# critical-charge tables of every cell at every corner, each search seeded from the committed table
seu: build/seu/.done

build/seu/.done: build/extracted/.done $(STRIKER) $(CHARACTERISER) spoke_gates/catalog.py signoff/spoke_gates.limits.toml $(wildcard doc/seu/spk_*.csv)
	rm -rf build/seu build/seu_work
	$(PYTHON) -m spoke_gates.seu tables
	touch $@

# spacing of the nodes that upset below 30 fC, from the layout
spacing: build/seu/spacing.csv

build/seu/spacing.csv: build/seu/.done $(GDS) $(CELLS:%=cells/%.cdl) $(STRIKER)
	$(PYTHON) -m spoke_gates.seu spacing --out $@

# critical-charge study, never run in CI: the release 1 cells and the kit-built C-element at
# every corner with every search continued to 200 fC and a transient search, the sweep of the
# source constants, and the output stages' drive and hysteresis
study: build/study/.done

build/study/.done: build/extracted/.done $(STRIKER) $(CHARACTERISER) spoke_gates/catalog.py signoff/spoke_gates.limits.toml
	rm -rf build/study build/study_work
	start=$$(date +%s); \
	$(PYTHON) -m spoke_gates.seu study --work build/study_work/study && \
	$(PYTHON) -m spoke_gates.seu stage --work build/study_work/stage && \
	echo "study: finished in $$(( $$(date +%s) - start )) s on $$(nproc) cores"
	touch $@

# copy the study's tables into their committed folder
study-views: study
	rm -rf doc/seu/study
	mkdir -p doc/seu/study && cp build/study/*.csv doc/seu/study/

# copy built views into their committed folders; never run in CI. The tables keep their times,
# because make seu reads them as seeds and a newer copy would make it strike everything again.
views: all
	cp $(LEF) lef/
	for corner in $(CORNERS); do mkdir -p lib/$$corner && cp build/lib/$$corner/*.lib lib/$$corner/; done
	cp $(MODELS) verilog/
	mkdir -p doc/seu && cp -p build/seu/*.csv doc/seu/

# the same layouts under a second Python release
second: build/second/.same

# picked on every run, and rewritten only when the pick changes
$(SECOND_PICK): FORCE $(VENV)/.installed
	$(PYTHON) -m spoke_gates.secondpython --out $@ --system $(SECOND_SYSTEM)

$(SECOND_VENV)/.installed: pyproject.toml $(SECOND_PICK)
	rm -rf $(SECOND_VENV)
	$$(cat $(SECOND_PICK)) -m venv $(SECOND_VENV)
	$(SECOND_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e .
	touch $@

build/second/.same: $(GDS) $(SOURCES) $(SECOND_VENV)/.installed
	rm -rf build/second/gds
	$(SECOND_VENV)/bin/python -m spoke_gates.draw --out build/second/gds $(CELLS)
	$(PYTHON) -m spoke_gates.samelayout build/gds build/second/gds --second-python $(SECOND_VENV)/bin/python $(CELLS)
	touch $@

# tests and sign-off
check: test second signoff

test: all $(SECOND_PICK)
	SECOND_PYTHON=$$(cat $(SECOND_PICK)) $(PYTHON) -m pytest -q -rxX tests

signoff: all
	signoff run signoff/spoke_gates.toml

clean:
	rm -rf build

FORCE:
