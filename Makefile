# WELTS: `make` builds every cell and runs sign-off; `make test` runs the unit tests.
# Every target but `views` writes only under build/ (and the venv under .venv/).
# `make views` copies the built views to their committed paths; CI never calls it.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDARY:

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
# The cells whose generators exist, from the cell table (welts/cells.py).
CELLS := $(shell $(PYTHON) -m welts.cells built)
ifeq ($(strip $(CELLS)),)
$(error no built cells from `$(PYTHON) -m welts.cells built`: is $(PYTHON) on PATH?)
endif
SRC := $(wildcard welts/*.py welts/layout/*.py welts/views/*.py)

TCL := $(CELLS:%=build/cells/%.tcl)
GDS := $(CELLS:%=build/cells/%.gds)
LEF := $(CELLS:%=build/cells/%.lef)
SITE := build/lef/welts_site.lef
SPICE := $(CELLS:%=build/extracted/%.spice)

.PHONY: all venv cells extract signoff test views clean

all: signoff

venv: $(VENV)/ready
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -c 'import tomllib; print(*tomllib.load(open("pyproject.toml", "rb"))["project"]["optional-dependencies"]["test"])' \
	  | xargs $(PY) -m pip install --quiet --disable-pip-version-check
	touch $@

# 1. cells: Tcl from the generators, Magic into .mag, GDS and raw LEF, then the LEF.
cells: $(GDS) $(LEF) $(SITE)

$(TCL) &: $(SRC) | $(VENV)/ready
	$(PY) -m welts.layout build/cells

build/cells/%.gds build/cells/%.mag build/cells/%.raw.lef &: build/cells/%.tcl | $(VENV)/ready
	$(PY) -m welts.magic $<

build/cells/%.lef: build/cells/%.raw.lef welts/views/lef.py welts/cells.py welts/template.py | $(VENV)/ready
	$(PY) -m welts.views.lef $<

$(SITE): welts/views/lef.py welts/template.py | $(VENV)/ready
	$(PY) -m welts.views.lef site $@

# 2. extract: the netlists that signoff re-simulates, and that the characteriser reads.
extract: $(SPICE)
$(SPICE) &: $(GDS) $(foreach c,$(CELLS),cells/$(c)/$(c).cdl) signoff/welts.toml
	signoff extract signoff/welts.toml

# 6. signoff: the whole run; SIGNOFF OPEN exits 0 while every failing item is pending.
signoff: cells extract
	signoff run signoff/welts.toml
	@echo "open items: signoff/pending"

test: $(VENV)/ready
	$(PY) -m pytest -q

# By hand, never in CI: the built views to their committed paths.
views: cells
	for c in $(CELLS); do cp build/cells/$$c.tcl build/cells/$$c.lef cells/$$c/; done
	cp $(SITE) lef/

clean:
	rm -rf build
