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
# docs/failures/flow_route_time.md, machine shared; 18.7 minutes before them, run t0).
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

# The flow sources the two settings below as Tcl files; they are written into the work folder
# from here (only when changed, so make redoes no step), which keeps the flow's settings in this file.
FLOW_TCL_DIR := $(or $(WORK_HOME),.)

# Routing tracks on the tech LEF's pitches: vertical layers at 0.48 um (the site), horizontal at
# 0.42 um (a ninth of the 3.78 um row), where the cells' Metal1 pins lie. The kit's make_tracks.tcl
# swaps them (Metal2/4 at 0.42, Metal1/3/5 at 0.48): each cell then sat at one of 56 offsets to the
# tracks, 743 pin-access patterns to compute (2.6 minutes, in global and again in detailed routing)
# and pins off the tracks. Rows start on both grids (the core snaps to 20.16, 22.68): 62 patterns.
# TopMetal1/2 as the kit's (the power grid).
define TRACKS_TCL
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
endef
ifneq ($(file <$(FLOW_TCL_DIR)/make_tracks.tcl),$(TRACKS_TCL))
$(file >$(FLOW_TCL_DIR)/make_tracks.tcl,$(TRACKS_TCL))
endif
export MAKE_TRACKS = $(FLOW_TCL_DIR)/make_tracks.tcl

# Global routing capacity: Metal2 carries every pin's via and its 0.72 um min-area landing, so it
# keeps 10 % for wires and Metal3 half; the long runs go to Metal4 and 5. The kit's fastroute.tcl
# cuts each layer by 5 %: half the wire went on Metal2, Metal4/5 stayed empty, and the detailed
# router spent its passes on Metal2 shorts between wires and pin vias all over the core.
define FASTROUTE_TCL_TEXT
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-Metal5 0.05
set_routing_layers -signal Metal2-Metal5
endef
ifneq ($(file <$(FLOW_TCL_DIR)/fastroute.tcl),$(FASTROUTE_TCL_TEXT))
$(file >$(FLOW_TCL_DIR)/fastroute.tcl,$(FASTROUTE_TCL_TEXT))
endif
export FASTROUTE_TCL = $(FLOW_TCL_DIR)/fastroute.tcl
