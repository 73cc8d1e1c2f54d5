export DESIGN_NAME        = iceslope_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ICESLOPE_ROOT)/rtl/iceslope_ctrl.sv
export SDC_FILE           = $(ICESLOPE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs setup and hold at the kit's slow and fast corners together.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# FLOORPLAN
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# FILL
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ROUTING
export MAKE_TRACKS        = $(ICESLOPE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(ICESLOPE_ROOT)/flow/fastroute.tcl
