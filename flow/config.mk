# ------------------------------------------------------------------------------
# config.mk   stock-flow settings of the trim logic
# ------------------------------------------------------------------------------

CONFIG_DIR  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(CONFIG_DIR)))

# ---------------------------------------------------------------- design
export DESIGN_NAME     = jesca_trim
export DESIGN_NICKNAME = jesca_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(PROJECT_DIR)/rtl/jesca_trim.sv
export SDC_FILE        = $(CONFIG_DIR)/jesca_trim.sdc

# ---------------------------------------------------------------- corners
# Slow and fast Liberty come from the platform. Synthesis maps at typical.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(CONFIG_DIR)/make_tracks.tcl

# ---------------------------------------------------------------- clock tree
# The Liberty fanout limit of 8 also binds the tree, so leaf clusters stay at 8
# sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# Decap cells are left out of the filler list, because inserted as fill after
# detailed routing they are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(CONFIG_DIR)/corners.tcl
