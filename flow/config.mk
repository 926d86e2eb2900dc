# Counter through the stock ORFS flow on sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = counter
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/counter.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export COUNTER_SDC   = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Synthesis. The platform would hand abc the first period in the SDC, which is REFCLK's
# 20 ns, so we give it DIVCLK's instead.
export ABC_CLOCK_PERIOD_IN_PS = 2200

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The platform's tracks swap the Metal1 to Metal5 pitches and miss the cells' grid, which
# costs about five times the routing time.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree: Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree comes from post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decaps left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
