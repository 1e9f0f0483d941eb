# elbow-rail controller through the kit's stock OpenROAD flow (ihp-sg13g2).
# Run by flow/run.sh; FLOW_DIR (the project's flow/) is set there.
export DESIGN_NAME     = elbow_rail_ctrl
export DESIGN_NICKNAME = elbow_rail_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/elbow_rail_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# About 1,430 cells (15,600 um2 after synthesis; the bracket search); the power ring wants a core of
# 100 um or more, 20 um inside the die. With the padding, tracks and global-route settings below
# flow/run.sh took 3.0 minutes at NUM_CORES=1, 1.6 of them detailed routing (run "final" of
# doc/failures/flow_route_time.md, machine shared; 18.7 minutes before them, run t0).
export DIE_AREA  = 0 0 240 240
export CORE_AREA = 20 20 220 220
export PLACE_DENSITY = 0.5

# Two free sites each side of a cell in global placement, one in detailed placement: room for the
# Metal2 landings of neighbouring cells' pins (the router's first pass 3.5 -> 1.8 minutes).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair and time both corners of the kit's stdcell Liberty (slow 1.08 V 125 C, fast 1.32 V -40 C).
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Fill cells only: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# Liberty's fanout limit of 8 binds the clock trees too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the tech LEF's pitches and the global router's layer capacities, in place of
# the kit's (each file says why; doc/failures/flow_route_time.md).
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
