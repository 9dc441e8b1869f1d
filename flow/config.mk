export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(FLOW_ROOT)/../rtl/clock_gate.sv $(FLOW_ROOT)/../rtl/sequencer.sv
# The platform maps OPENROAD_CLKGATE to its integrated clock gate only with this define.
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE
export SDC_FILE           = $(FLOW_ROOT)/constraint.sdc
export SEQUENCER_SDC      = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# The ports meet the analog cell a few microns away, so they are left unbuffered, which saves a buffer a port
# in the supply current.
export CORE_UTILIZATION  = 45
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY     = 0.6

# CLOCK TREE
# Small buffers in clusters of up to 16 sinks. The tree switches on every clock edge, so its size counts in the
# active current: sg13g2_buf_8 in clusters of 8 gave 30 buffers for 74 flops.
export CTS_CLUSTER_SIZE = 16
export CTS_BUF_DISTANCE = 40
export CTS_BUF_LIST     = sg13g2_buf_2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL          = $(FLOW_ROOT)/post_cts.tcl

# ROUTING
# The stock tracks miss the cell grid, so they are laid on the cells' own pitch.
export MAKE_TRACKS   = $(FLOW_ROOT)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl

# Decap cells are left out of the fill, which runs before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
