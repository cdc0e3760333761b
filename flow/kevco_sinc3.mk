# KEVCO sinc-cubed decimator on the stock ORFS flow

export DESIGN_NAME = kevco_sinc3
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/kevco_sinc3.sv
export SDC_FILE = $(FLOW_DIR)/kevco_sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area, because every path has about 800 ns of slack at the slow corner
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Pins on the top and bottom edges only, clear of the rails' via stacks at the core ring
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree
# Keep clusters at 8 sinks or fewer, because the Liberty's fanout limit of 8 binds the tree too.
# The tree's buffers are sg13g2_buf_4, because with the flow's own choice of sg13g2_buf_16 its 87
# buffers drew 19.7 uW at 1 MHz, more than the 322 flip-flops' own clock pins.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_4

# Repair timing after the tree against the port budgets that the tree gives
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script reads the path from a name of
# its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/kevco_sinc3_cts.tcl
export KEVCO_SINC3_SDC = $(FLOW_DIR)/kevco_sinc3.sdc

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
