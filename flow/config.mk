# elbow-rail controller through the kit's stock OpenROAD flow (ihp-sg13g2).
# Run by flow/run.sh; FLOW_DIR (the project's flow/) is set there.
export DESIGN_NAME     = elbow_rail_ctrl
export DESIGN_NICKNAME = elbow_rail_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/elbow_rail_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# About 1,430 cells (15,600 um2 after synthesis; the bracket search); the power ring wants a core of
# 100 um or more, 20 um inside the die. At a 160 x 155 um core the detailed router took 25 minutes
# on two cores, at 200 x 200 um 16 minutes (41 % placement density).
export DIE_AREA  = 0 0 240 240
export CORE_AREA = 20 20 220 220
export PLACE_DENSITY = 0.5

# Repair and time both corners of the kit's stdcell Liberty (slow 1.08 V 125 C, fast 1.32 V -40 C).
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Fill cells only: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# Liberty's fanout limit of 8 binds the clock trees too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
