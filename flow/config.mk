export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(FLOW_ROOT)/../rtl/sequencer.sv
export SDC_FILE           = $(FLOW_ROOT)/constraint.sdc
export SEQUENCER_SDC      = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# CLOCK TREE
# Liberty allows a fanout of 8. The sink region spans only a few 18 um wire units, and with 100 um
# between buffers the root drove all 16 cluster buffers, so the spacing is cut to one unit.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL          = $(FLOW_ROOT)/post_cts.tcl

# ROUTING
# The stock tracks miss the cell grid, so they are laid on the cells' own pitch.
export MAKE_TRACKS   = $(FLOW_ROOT)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl

# Decap cells are left out of the fill, which runs before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
