# ---------------------------------------------------------------------------
# config.mk   ORFS configuration of the sinc-cubed decimator
# ---------------------------------------------------------------------------

FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT     := $(abspath $(FLOW_FOLDER)/..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = sinc3_decimator
export DESIGN_NICKNAME    = sinc3_decimator
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT)/rtl/sinc3_decimator.sv
export SDC_FILE           = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_FOLDER)/make_tracks.tcl

# ---------------------------------------------------------------------------
# Timing repair at both corners
# ---------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# Liberty limits fanout to 8, and that binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_FOLDER)/fastroute.tcl

# Fill goes in after detailed routing, and decap cells inserted there are a
# known trap of this kit, so the fill takes plain fill cells only.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
