export DESIGN_NAME = nesta_logic
export PLATFORM    = ihp-sg13g2

NESTA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# sources and constraints
export VERILOG_FILES      = $(filter-out %/nesta_cosim.sv,$(wildcard $(NESTA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D NESTA_CELLS
export SDC_FILE           = $(NESTA_ROOT)/flow/constraint.sdc
export NESTA_SDC          = $(SDC_FILE)

# the kit's own Liberty at every step, both corners repaired
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# a free site beside each cell eases pin access on Metal2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# clock tree: the Liberty's fanout limit of 8 holds on clock nets too
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 40
export CTS_BUF_DISTANCE     = 100

# timing repair after the tree, with the port budgets taken at the tree's mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(NESTA_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL           = $(NESTA_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_INCREMENTAL_REPAIR = 1
export TNS_END_PERCENT        = 100

# routing on tracks of the cells' own grid
export MAKE_TRACKS   = $(NESTA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(NESTA_ROOT)/flow/fastroute.tcl

# fillers without decap, placed before detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(NESTA_ROOT)/flow/fill.tcl

# The metrics' report_checks did not end after global routing (39 minutes of CPU) on a run whose
# port budgets took the enable of BIT0, a latch clocked through a gate of SLOT_NEXT, as reference
export SKIP_REPORT_METRICS = 1
