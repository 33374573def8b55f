# Loiva logic: configuration of the stock OpenROAD flow (ORFS, platform ihp-sg13g2)
# Read by $(FLOW_HOME)/Makefile through flow/run_flow.sh, which sets DESIGN_CONFIG to this file's path.

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOIVA_ROOT := $(abspath $(FLOW_DIR)/..)

# top and its sources: switching the top is this one line
FLOW_TOP := loiva_control

LOGIC_SOURCES := loiva_logic loiva_sequencer loiva_edge_counter loiva_trim_search loiva_lock_detect \
                 loiva_track loiva_sigma_delta
TOP_SOURCES.loiva_logic   := $(LOGIC_SOURCES)
TOP_SOURCES.loiva_control := loiva_control loiva_apb $(LOGIC_SOURCES)

export DESIGN_NAME     = $(FLOW_TOP)
export DESIGN_NICKNAME = loiva
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(foreach name,$(TOP_SOURCES.$(FLOW_TOP)),$(LOIVA_ROOT)/rtl/$(name).sv)
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# synthesis: SystemVerilog through read_slang, built into yosys
export SYNTH_HDL_FRONTEND = slang

# the only seed
export OR_SEED = 1

# floorplan: a few thousand cells at moderate density; the power ring needs the platform's 17.5 um margin
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
# a site either side of each cell: neighbours' Metal2 pin landings no longer clash, which took the
# detailed router from 542 to 335 CPU seconds on loiva_logic
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair at both corners, with margins against the sign-off derate (5 %)
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.2
export TNS_END_PERCENT    = 100

# clock tree: Liberty's fanout limit of 8 binds the leaves; buffers along the root every 100 um
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# routing: tracks on the cells' grid, and layer adjustments of 0.3 (0.8 on Metal2), both written by run_flow.sh
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# fill cells alone: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
