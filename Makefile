# spoke-gates build

SHELL := /bin/bash

# The machine's default PDK names another kit, so the kit is set here.
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT

VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := $(shell python3 -c "import sys; sys.path.insert(0, '.'); from spoke_gates.catalog import CELLS; print(' '.join(CELLS))")
SOURCES := $(wildcard spoke_gates/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all gds lef views check test signoff clean
.DELETE_ON_ERROR:

all: gds lef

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

# copy built views into their committed folders; never run in CI
views: all
	cp $(LEF) lef/

# tests and sign-off
check: test signoff

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/spoke_gates.toml

clean:
	rm -rf build
