export DESIGN_NAME = pfb_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/pfb_sequencer.sv
export SDC_FILE      = $(SEQUENCER_FLOW)/pfb_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 5000

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
