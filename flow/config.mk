FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = fc_trim_search
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/fc_trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The stock flow unsets SDC_FILE in its later steps, so the hooks read the SDC under a
# name of their own.
export BLOCK_SDC_FILE = $(SDC_FILE)

# CORNERS
# Both corners come from the kit's Liberty under PDK_ROOT (revision 0.1.4), which is newer
# than the platform's copy. Synthesis keeps the platform's typical view.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Pins stay off the left and right edges, where each row's rail meets the ring in a via
# stack. A Metal3 pin beside one of these stacks was the router's last violation.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too, so a leaf buffer drives at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Decap cells carry Metal1 inside the cell, beyond the rails, so the fill takes fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
