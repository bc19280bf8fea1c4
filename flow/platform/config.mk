# WELTS platform for OpenROAD-flow-scripts; make block assembles it in build/platform/.
export PROCESS = 130

# kit technology (links to $PDK_ROOT), our site and cells (links to build/)
export TECH_LEF = $(PLATFORM_DIR)/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/welts_site.lef
export ADDITIONAL_LEFS += $(sort $(wildcard $(PLATFORM_DIR)/lef/WE_*.lef))
export LIB_FILES = $(PLATFORM_DIR)/lib/welts_typ_1p20V_25C.lib
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/WE_*.gds))
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map

export PLACE_SITE = WeSite

# the one tie cell gives both constants
export TIEHI_CELL_AND_PORT = WE_TIEHL HI
export TIELO_CELL_AND_PORT = WE_TIEHL LO
export MIN_BUF_CELL_AND_PORTS = WE_BUF_X8 A X
export CTS_BUF_LIST = WE_BUF_X8
export FILL_CELLS = WE_FILL1 WE_FILL2 WE_FILL4
export TAP_CELL_NAME = WE_TAP
export DONT_USE_CELLS =

# hooks
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

# tap distance and track pitches from the template (welts/template.py)
TEMPLATE := $(shell cd $(PLATFORM_DIR)/../.. && $(WELTS_PYTHON) -m welts.template TAP_DISTANCE_UM M2_PITCH M1_PITCH)
ifneq ($(words $(TEMPLATE)),3)
  $(error no tap distance and pitches from welts.template)
endif
export TAP_DISTANCE_UM := $(word 1,$(TEMPLATE))
export TRACK_X_PITCH := $(word 2,$(TEMPLATE))
export TRACK_Y_PITCH := $(word 3,$(TEMPLATE))

# pins and routing
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
