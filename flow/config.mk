# Skew-trim controller, ORFS configuration

export DESIGN_NAME     = skew_trim_ctrl
export DESIGN_NICKNAME = skew_trim_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/skew_trim_ctrl.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/skew_trim_ctrl.sdc

# Repair against the slow and the fast library
export CORNERS = slow fast

# Port buffers
# Only the inputs are buffered. The code and swap registers drive their ports
# alone, and a buffer there would add its delay to the clock-to-code path.
export BUFFER_PORTS_ARGS = -inputs

# Floorplan and placement
# A dense core keeps the clock wires short, which is most of the clock power.
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.7

# Clock tree
# The kit's fanout limit of 8 holds on clock nets too, so clusters stay at 8
# sinks and the root gets buffers at a fixed distance. Each clock gate drives at
# most 8 registers and its net is left out of the tree. Without
# -no_insertion_delay the tree builds a second branch for the ungated
# registers and pads it to the gates' latency, which more than doubled its
# buffers.
export CTS_ARGS    = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                     -sink_clustering_max_diameter 150 -macro_clustering_size 8 \
                     -macro_clustering_max_diameter 150 -distance_between_buffers 100 \
                     -buf_list {sg13g2_buf_2 sg13g2_buf_4} -no_insertion_delay
export PRE_CTS_TCL = $(PROJECT_DIR)/flow/pre_cts.tcl

# Timing repair after the tree
# The repair inside CTS runs before the tree's latency is in the constraints, so
# it is skipped and run again once the SDC is read back. SDC_FILE is unset by
# then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export CONTROLLER_SDC         = $(PROJECT_DIR)/flow/skew_trim_ctrl.sdc
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.03

# Routing
# The platform's tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
