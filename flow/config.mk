# culsbpll_ctrl on ihp-sg13g2 through the stock ORFS flow

export DESIGN_NAME = culsbpll_ctrl
export DESIGN_NICKNAME = culsbpll_ctrl
export PLATFORM = ihp-sg13g2

CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(CTRL_FLOW_DIR)/../rtl/culsbpll_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/culsbpll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The flow repairs one corner unless both are loaded, so setup is fixed at slow and hold at fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing and fill
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# The Gray-code crossing's own report, after the final one
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW_DIR)/gray.tcl

# Decap cells break the M1.b spacing rule, so only plain fill is placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
