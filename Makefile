# scirect build and sign-off

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SCHEMATICS := $(wildcard xschem/*.sch)
GRID := tests/cases/mos_grid.csv
PAIRS := tests/cases/pair_grid.csv
CMIM_GRID := tests/cases/cmim_grid.csv

.PHONY: all venv gds netlists pcell benches signoff check test threshold clean

# Sign-off and own checks, both run even when one fails
all:
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory check || status=1; \
	exit $$status

# Python environment
$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# Layouts
gds: venv
	$(PYTHON) -m scirect.build --out build/gds --grid $(GRID) --pairs $(PAIRS) --cmim-grid $(CMIM_GRID)

# Kit PCells of the grid, drawn only to compare with
pcell: venv
	$(PYTHON) -m scirect.pcell --draw --pcells build/pcell --mos-grid $(GRID)

# Schematic netlists
netlists: venv
	rm -rf build/xschem build/netlist
	$(PYTHON) -m scirect.schematic --grid $(GRID) --pairs $(PAIRS) --cmim-grid $(CMIM_GRID) --paths --out build/xschem
	for sch in $(SCHEMATICS) build/xschem/*.sch; do \
	  scripts/netlist.sh $$sch build/netlist || exit 1; \
	done

# Bench decks written from the grids
benches: venv
	$(PYTHON) -m scirect.mim_deck --grid $(CMIM_GRID) --out build/benches/mim.sp

# Sign-off of every configuration, all run even when one fails
signoff: gds netlists benches
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# Own layout checks on every laid-out configuration, on fresh extracted netlists
check: gds netlists
	@status=0; \
	rm -rf build/extracted; \
	configs=$$($(PYTHON) -m scirect.checks configs $(CONFIGS)) || status=1; \
	for config in $$configs; do \
	  echo "own checks on $$config"; \
	  signoff extract $$config || status=1; \
	  $(PYTHON) -m scirect.checks all $$config || status=1; \
	done; \
	exit $$status

test: venv
	$(PYTHON) -m pytest

# Threshold study, outside all and CI, with matplotlib for its plot
$(VENV)/.plot: $(VENV)/.installed
	$(PYTHON) -m pip install --quiet -e '.[plot]'
	touch $@

threshold: $(VENV)/.plot
	$(PYTHON) benches/threshold/study.py
	$(PYTHON) benches/threshold/plot.py

clean:
	rm -rf build/gds build/pcell build/netlist build/xschem build/benches build/extracted build/signoff build/runs
