export DESIGN_NAME = tap_ctrl
export PLATFORM = ihp-sg13g2

TAP_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(TAP_FLOW_DIR)/..)
STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tap_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TAP_FLOW_DIR)/constraint.sdc

# The stock flow drops SDC_FILE after synthesis, so the clock tree step reads
# the constraints again under a name of its own.
export TAP_CTRL_SDC = $(TAP_FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cell grid, which slows detailed routing.
export MAKE_TRACKS = $(TAP_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TAP_FLOW_DIR)/fastroute.tcl

# break-before-make cells
export PRE_FLOORPLAN_TCL = $(TAP_FLOW_DIR)/preserve.tcl

# clock tree
# Liberty limits every pin to a fanout of 8, clock nets included. Only sclk
# gets a tree, because the tree builder takes the csn delay chain for a gated
# clock and tries to rewire the preserved cells. csn drives nine flops and the
# chain directly.
CTS_CLUSTER_SIZE = 8
CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -clk_nets sclk

# The constraints are read again once the tree is built, with the clocks
# propagated, so the stock repair after the tree is replaced by the same steps
# in the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TAP_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# per-corner slack report
export POST_FINAL_REPORT_TCL = $(TAP_FLOW_DIR)/corner_slack.tcl

# fill, without the decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
