# ==============================================================================
#  config.mk   Stock OpenROAD flow settings for the trim logic
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export PLATFORM           = ihp-sg13g2
export DESIGN_NAME        = lcvco_trim
export DESIGN_NICKNAME    = lcvco_trim
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/lcvco_trim.sv $(FLOW_DIR)/../rtl/lcvco_amp.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps for the faster clock (ck4); the platform would take the SDC's first
# period, which is a Tcl variable here.
export ABC_CLOCK_PERIOD_IN_PS = 3704

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60

# Metal1 to Metal5 tracks on the cells' own grid, with a layer adjustment of
# 0.3 in place of the platform's scripts, which miss that grid and slow
# detailed routing down.
export MAKE_TRACKS              = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------
# Repair against the slow and fast libraries, not the platform's typical one.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
#  Clock tree
# ------------------------------------------------------------------------------
# The Liberty's fanout limit of 8 binds the tree too, at its leaves and at
# its root.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
#  Fill
# ------------------------------------------------------------------------------
# Filler only: the platform's list also holds decap cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
