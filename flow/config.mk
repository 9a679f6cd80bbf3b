# ==============================================================================
# config.mk   ORFS design configuration of citar_seq
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ------------------------------------------------------------------------------
# design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = citar_seq
export DESIGN_NICKNAME    = citar_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/citar_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------
# Repair runs at both corners, so hold is not fixed at the slow one alone. The
# margin covers the 5% derate of the routed timing, which repair does not apply.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock buffers too. With 100 um
# between buffers the root drove all 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ------------------------------------------------------------------------------
# routing and fill
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
