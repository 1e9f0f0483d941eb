# Controller flow configuration

# FLOW_DIR is set by flow/run.sh
export DESIGN_NAME     = elbow_rail_ctrl
export DESIGN_NICKNAME = elbow_rail_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/elbow_rail_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The kit's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 240 240
export CORE_AREA = 20 20 220 220
export PLACE_DENSITY = 0.5

# Pad cells for the Metal2 landings of neighbouring pins, which halves the router's first pass.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Slow and fast Liberty corners
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Fill cells only, because the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# Liberty's fanout limit of 8 binds the clock trees too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Own routing tracks and global-route capacities (doc/failures/flow_route_time.md)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
