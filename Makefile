# WELTS: `make` builds every cell and runs sign-off; `make test` runs the unit tests.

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
SRC := welts/__init__.py welts/template.py welts/cells.py welts/magic.py welts/lef.py $(wildcard welts/layout/*.py) welts/views/lef.py
CHAR_SRC := $(wildcard welts/char/*.py) welts/cells.py welts/lef.py
# The corners that signoff judges: the locked limits file's and those signoff/welts.toml adds
# (welts.char.models, which the characteriser reads too).
CORNERS := $(shell $(PYTHON) -m welts.char.models)
ifeq ($(strip $(CORNERS)),)
$(error no corners from `$(PYTHON) -m welts.char.models`)
endif
TYP_CORNER := $(filter typ_%,$(CORNERS))
# The kit cells nearest to ours (welts.cells.KIT_CELLS), characterised as ours for the
# like-for-like comparison (signoff/kitref.toml).
KIT_CELLS := $(shell $(PYTHON) -m welts.cells kit)

TCL := $(CELLS:%=build/cells/%.tcl)
GDS := $(CELLS:%=build/cells/%.gds)
LEF := $(CELLS:%=build/cells/%.lef)
SITE := build/lef/welts_site.lef
SPICE := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/welts_%.lib)
KIT_SPICE := $(KIT_CELLS:%=build/extracted/%.spice)
KITREF_LIBS := $(CORNERS:%=build/lib/kitref_%.lib)
TYP_LIB := build/lib/welts_$(TYP_CORNER).lib
VERILOG := $(CELLS:%=build/cells/%.v)
SHEETS := $(CELLS:%=build/cells/%.md)

.PHONY: all venv cells extract lib verilog datasheets block schematic spef sta forms midpoints prbs-rtl prbs-cells prbs-gate netlist-cells signoff signoff-welts signoff-prbs signoff-kitref test views clean

all: signoff

venv: $(VENV)/ready
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*p["dependencies"], *p["optional-dependencies"]["test"])' \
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

# 2. extract: the netlists that signoff re-simulates, and that the characteriser reads;
# the kit cells' from the kit's layouts.
extract: $(SPICE) $(KIT_SPICE)
$(SPICE) &: $(GDS) $(foreach c,$(CELLS),cells/$(c)/$(c).cdl) signoff/welts.toml
	signoff extract signoff/welts.toml

$(KIT_SPICE) &: signoff/kitref.toml
	signoff extract signoff/kitref.toml

# 3. lib: welts.char on the extracted netlists, every corner, into build/lib/: ours in
# welts_CORNER.lib, the kit cells in kitref_CORNER.lib.
lib: $(LIBS) $(KITREF_LIBS)
$(LIBS) $(KITREF_LIBS) &: $(SPICE) $(KIT_SPICE) $(LEF) $(CHAR_SRC) signoff/welts.toml signoff/welts.limits.toml | $(VENV)/ready
	$(PY) -m welts.char build/lib

# 4. verilog and datasheets: from the cell table and the Liberty, into build/cells/.
verilog: $(VERILOG)
$(VERILOG) &: $(TYP_LIB) welts/views/verilog.py $(CHAR_SRC) | $(VENV)/ready
	$(PY) -m welts.views.verilog $(TYP_LIB) build/cells

datasheets: $(SHEETS)
$(SHEETS) &: $(LIBS) $(KITREF_LIBS) $(LEF) welts/views/datasheet.py $(CHAR_SRC) | $(VENV)/ready
	$(PY) -m welts.views.datasheet build/cells

# 5. block: WE_PRBS_SER through OpenROAD-flow-scripts on the project's platform,
# assembled in build/platform/ from flow/platform/, links to the kit's technology
# LEF and KLayout files, and the cells just built.
KIT := $(PDK_ROOT)/ihp-sg13g2
PLATFORM := build/platform
BLOCK := build/block
BLOCK_OUT := $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds $(BLOCK)/6_final.v
NPROC := $(shell nproc)

block: $(BLOCK_OUT)

$(PLATFORM)/ready: $(wildcard flow/platform/*) $(GDS) $(LEF) $(SITE) $(TYP_LIB)
	rm -rf $(PLATFORM)
	mkdir -p $(PLATFORM)/lef $(PLATFORM)/gds $(PLATFORM)/lib
	ln -s $(addprefix ../../,$(wildcard flow/platform/*)) $(PLATFORM)/
	ln -s $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(PLATFORM)/
	ln -s $(addprefix $(KIT)/libs.tech/klayout/tech/,sg13g2.lyt sg13g2.lyp sg13g2.map) $(PLATFORM)/
	ln -s ../../lef/welts_site.lef $(PLATFORM)/lef/
	ln -s $(addprefix ../../cells/,$(CELLS:=.lef)) $(PLATFORM)/lef/
	ln -s $(addprefix ../../cells/,$(CELLS:=.gds)) $(PLATFORM)/gds/
	ln -s ../../lib/$(notdir $(TYP_LIB)) $(PLATFORM)/lib/
	touch $@

$(BLOCK_OUT) &: $(PLATFORM)/ready rtl/prbs_ser_cells.v flow/prbs_ser/config.mk flow/prbs_ser/constraint.sdc welts/block.py
	rm -rf $(BLOCK) build/orfs
	@# plain make, not $$(MAKE): make -n prints the flow's command and does not run the flow
	make --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/prbs_ser/config.mk WORK_HOME=$(CURDIR)/build/orfs \
	  RESULTS_DIR=$(CURDIR)/$(BLOCK) WELTS_ROOT=$(CURDIR) WELTS_PYTHON=$(CURDIR)/$(PY) \
	  NUM_CORES=$(NPROC) finish
	$(PY) -m welts.block rtl/prbs_ser_cells.v $(BLOCK)/6_final.v $(BLOCK)/6_final.def

# The block's schematic for LVS (signoff/prbs.toml): the final netlist over the cells' CDL,
# never from the layout.
schematic: $(BLOCK)/WE_PRBS_SER.spice
$(BLOCK)/WE_PRBS_SER.spice: $(BLOCK)/6_final.v $(foreach c,$(CELLS),cells/$(c)/$(c).cdl) welts/schematic.py welts/block.py | $(VENV)/ready
	$(PY) -m welts.schematic $< $@

# Parasitics of the routed block for STA, one SPEF a corner, from the kit's OpenRCX rule sets
# ihp-sg13g2.{nom,max,min}.magic.rules: nominal at typ, maximum at slow, minimum at fast. The
# kit's other set, IHP_rcx_patterns.rules, gives 35 to 58 % less capacitance on this block's nets.
RCX := $(KIT)/libs.tech/librelane/openrcx
RCX_typ_1p20V_25C := nom
RCX_slow_1p08V_125C := max
RCX_fast_1p32V_m40C := min
SPEFS := $(CORNERS:%=$(BLOCK)/6_final_%.spef)

spef: $(SPEFS)
$(BLOCK)/6_final_%.spef: $(BLOCK)/6_final.odb flow/prbs_ser/extract.tcl
	BLOCK=$(BLOCK) SPEF=$@ RCX_RULES=$(RCX)/ihp-sg13g2.$(RCX_$*).magic.rules \
	  openroad -exit -no_init -no_splash flow/prbs_ser/extract.tcl > $(@:.spef=.rcx.log) 2>&1 \
	  || { tail -20 $(@:.spef=.rcx.log); exit 1; }
	test -s $@

# Static timing of the routed block at each corner (flow/prbs_ser/sta.tcl): worst slacks at the
# SDC's period and the shortest period by bisection (welts.sta), into build/block/sta_CORNER.txt.
# A corner short of the target rate is printed; the spec rows of signoff/prbs.limits.toml judge it.
STAS := $(CORNERS:%=$(BLOCK)/sta_%.txt)

sta: $(STAS)
$(BLOCK)/sta_%.txt: $(BLOCK)/6_final_%.spef $(BLOCK)/6_final.v build/lib/welts_%.lib \
  flow/prbs_ser/sta.tcl flow/prbs_ser/constraint.sdc welts/sta.py welts/block.py | $(VENV)/ready
	$(PY) -m welts.sta $*

# 6. forms: the pre-layout comparison of static and transmission-gate forms that the
# MUX2 and XOR2 datasheets quote (benches/forms/, typ_1p20V_25C); not part of signoff.
FORMS := $(patsubst benches/forms/%.sp,build/forms/%.out,$(wildcard benches/forms/*.sp))
forms: $(FORMS)
build/forms/%.out: benches/forms/%.sp | $(VENV)/ready
	mkdir -p build/forms
	$(PY) -c 'from welts.char import models; models.spiceinit("build/forms")'
	cd build/forms && PDK=ihp-sg13g2 ngspice -b ../../$< > $*.out 2>&1

# Liberty between its load points against ngspice at typ (DR18); tests/test_char_midpoints.py
# runs the same on the committed Liberty. Not part of signoff.
midpoints: $(TYP_LIB)
	$(PY) -m welts.char.midpoints $(TYP_LIB)

# WE_PRBS_SER in Icarus at zero delay against welts.prbs, the RTL and the structural netlist
# on the cells' Verilog (build/prbs/rtl/, build/prbs/cells/); Yosys's count of the netlist's
# cells (build/yosys/). Not part of signoff.
prbs-rtl prbs-cells: prbs-%: | $(VENV)/ready
	$(PY) -m welts.prbs_sim $*

netlist-cells: | $(VENV)/ready
	$(PY) -m welts.yosys rtl/prbs_ser_cells.v --top WE_PRBS_SER

# The routed netlist in Icarus with the cells' Verilog and OpenSTA's SDF at typ, into
# build/prbs/gate/: no mismatch at the SDC's clock, mismatches at 4 x its rate (the delays are
# applied), and one CLK->Q equal to its SDF value.
GATE := build/prbs/gate/passed
prbs-gate: $(GATE)
$(GATE): $(BLOCK)/6_final.v $(BLOCK)/6_final_$(TYP_CORNER).spef $(TYP_LIB) $(VERILOG) \
  flow/prbs_ser/constraint.sdc flow/prbs_ser/sdf.tcl benches/prbs_ser_tb.v welts/prbs_sim.py \
  welts/sdf.py welts/prbs.py | $(VENV)/ready
	rm -f $@
	$(PY) -m welts.prbs_sim gate
	touch $@

# 7. signoff: the cells and the routed block, WE_PRBS_SER on its extracted netlist with the
# rate bench, and the kit cells' Liberty against the kit's; SIGNOFF OPEN exits 0 while every
# failing item is pending.
signoff: signoff-welts signoff-prbs signoff-kitref
	@echo "open items: signoff/pending"

signoff-welts: cells extract lib verilog datasheets block
	signoff run signoff/welts.toml

signoff-prbs: block schematic sta prbs-gate
	signoff run signoff/prbs.toml

signoff-kitref: lib
	signoff run signoff/kitref.toml

# Two pytest workers, a test file each at a time: the serial tests run beside the ngspice pools
# of the midpoint and time-step tests. The netlists are made first, so that the workers'
# fixtures find them built and never run make at once.
test: $(VENV)/ready $(SPICE) $(KIT_SPICE)
	$(PY) -m pytest -q -n 2 --dist loadfile

# By hand, never in CI: the built views to their committed paths. Every other target writes
# only under build/ (and the venv under .venv/).
views: cells lib verilog datasheets
	for c in $(CELLS); do cp build/cells/$$c.tcl build/cells/$$c.lef build/cells/$$c.v build/cells/$$c.md cells/$$c/; done
	cp $(SITE) lef/
	mkdir -p lib && cp $(LIBS) $(KITREF_LIBS) lib/

clean:
	rm -rf build
