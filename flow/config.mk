# Controller flow configuration

# FLOW_DIR is set by flow/run.sh
export DESIGN_NAME     = elbow_rail_ctrl
export DESIGN_NICKNAME = elbow_rail_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/elbow_rail_ctrl.sv $(FLOW_DIR)/../rtl/elbow_rail_cg.sv
export SYNTH_HDL_FRONTEND = slang
# Map for area. The speed script maps the divider into 2,839 cells (29,800 um2), and every path
# but the 4 ns select has 96 ns to spare.
export ABC_AREA           = 1
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The kit's power ring wants a core of 100 um or more, 20 um inside the die. The cells fill 61 %
# of this core. They are placed at 70 % density with no padding, because shorter wires switch less
# charge in every period.
export DIE_AREA  = 0 0 240 240
export CORE_AREA = 20 20 220 220
export PLACE_DENSITY = 0.7

# Slow and fast Liberty corners
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Fill cells only, because the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# Clock trees of sg13g2_buf_1 in clusters of eight (Liberty's fanout limit). The clock gates
# count as plain sinks, so no delay buffers match the registers' latency to theirs.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -no_insertion_delay

# Own routing tracks and global-route capacities (doc/failures/flow_route_time.md)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
