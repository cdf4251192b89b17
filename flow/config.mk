# the kit's stock OpenROAD flow on the control logic; flow/run.sh sets WORK_HOME
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = aldtri_ctrl
export DESIGN_NICKNAME = aldtri_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/aldtri_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# repaired and reported at both ends: slow 1.08 V 125 C, fast 1.32 V -40 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 60 cells: a small core, with room inside the platform's power ring
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid; the platform's tracks miss it
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# fillers only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
