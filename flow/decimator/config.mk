export DESIGN_NAME = sinc3_decimator
export PLATFORM = ihp-sg13g2

DECIMATOR_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEGDOM_ROOT := $(abspath $(DECIMATOR_DIR)/../..)

export VERILOG_FILES = $(SEGDOM_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE = $(DECIMATOR_DIR)/constraint.sdc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# CORNERS
# the bench times both, so the flow repairs against both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's own tracks miss the cell grid, so Metal1 to Metal5 get pitches of
# 0.48 um in x and 0.42 um in y.
export MAKE_TRACKS = $(DECIMATOR_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DECIMATOR_DIR)/fastroute.tcl

# Fillers go in before detailed routing, without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DECIMATOR_DIR)/fillers.tcl
