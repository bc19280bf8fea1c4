# WE_PRBS_SER on the WELTS platform; run by make block from the project's root.
export DESIGN_NAME = WE_PRBS_SER
export DESIGN_NICKNAME = prbs_ser
export PLATFORM = welts
export PLATFORM_DIR = $(WELTS_ROOT)/build/platform

# The structural netlist is placed as written: ABC cannot map onto the WELTS cell set.
export SYNTH_NETLIST_FILES = $(WELTS_ROOT)/rtl/prbs_ser_cells.v
export SDC_FILE = $(WELTS_ROOT)/flow/prbs_ser/constraint.sdc

# floorplan: 12 rows of 112 sites (53.76 x 60.48 um), on the Metal1 and Metal2 grids
export DIE_AREA = 0 0 63.36 70.56
export CORE_AREA = 4.80 5.04 58.56 65.52
export PLACE_DENSITY = 0.50

# Keep every cell of the netlist. Each cell has one drive, so sizing has nothing to
# swap, and the steps below would only remove or add buffers: timing-driven placement
# removes the output buffers first, port buffering adds its own, and the repair steps
# buffer around them. One WE_TIEHL drives both constants, which repair_tie_fanout would
# split into a tie cell per load. Clock tree synthesis still adds WE_BUF_X8.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1

# no antenna diode in the library
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

export OR_SEED = 1
