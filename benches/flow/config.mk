# ------------------------------------------------------------------------------------------------
# config.mk  ORFS configuration of picoskew_ctrl on ihp-sg13g2
# ------------------------------------------------------------------------------------------------
# FLOW_DIR (this folder) and RTL_DIR are set by flow.py.

export DESIGN_NAME     = picoskew_ctrl
export DESIGN_NICKNAME = picoskew_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/picoskew_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# keeps the adders fast
export SYNTH_ARGS         = -flatten -noabc

# repair at both corners, not the typical one alone
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# the platform's tracks miss the cell grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells are left out: fill cells alone are clean before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
