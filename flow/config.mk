# ----------------------------------------------------------------------------
# config.mk
# ORFS design configuration of the conversion control
# ----------------------------------------------------------------------------
# run_flow.sh passes this file to the stock flow as DESIGN_CONFIG and sets
# FLOW_DIR to this folder.

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

# Sources
# The stock flow reads the SystemVerilog through its slang front end.
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Corners
# The flow repairs at both Liberty corners; timing.tcl reads typical for power.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The platform's core margin of 17.5 um holds the power ring.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# Routing grid
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# Fill after routing, filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
