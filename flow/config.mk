# cal_sar through the stock flow on ihp-sg13g2

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_sar.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HIERARCHICAL = 0

# Keep the decision pick as its own module, because flattened, ABC folds the
# late comp back into the deep logic of the next code. Keep the output flops
# too, because flattened, yosys merges them with code_stored and swap_stored.
export SYNTH_KEEP_MODULES = cal_sar_pick cal_sar_out

# Time and repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# ABC maps with the typical library, which is about 1.5 times faster than the
# slow corner, so it aims at 1.2 ns.
export ABC_CLOCK_PERIOD_IN_PS = 1200

# A small block of about a hundred cells
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# The clock tree must keep to the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The kit's decap cells break the rules beside other cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
