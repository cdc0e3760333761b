# KEVCO counter on the stock ORFS flow

export DESIGN_NAME = kevco_decimator
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/kevco_counter.sv $(FLOW_DIR)/../rtl/kevco_always_on.sv \
    $(FLOW_DIR)/../rtl/kevco_decimator.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Pins on the top and bottom edges only
# The Metal1 rails meet the core ring's left and right sides through via stacks that reach
# Metal3, the layer of the pins on those edges. With 24 pins the placer put clk within spacing
# of one, and the router could not clear the Metal3 spacing violation to VDD.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree
# Keep clusters at 8 sinks or fewer, because the Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
