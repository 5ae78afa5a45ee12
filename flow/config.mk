# DESIGN
export DESIGN_NAME = scan
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Every SystemVerilog file under rtl, so a split into modules needs no change here.
export VERILOG_FILES      = $(sort $(wildcard $(abspath $(FLOW_DIR)/../rtl)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before CTS, so the post-CTS step reads this name.
export SCAN_SDC_FILE = $(SDC_FILE)

# CORNERS
# Repair sees both libraries at once, so hold is fixed at the fast one as well.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# Core on the site grid (0.48 by 3.78), inside a margin for the supply rings
export DIE_AREA   = 0 0 160 160
export CORE_AREA  = 20.16 22.68 139.68 139.86
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays follow the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, and decap cells carry Metal1 inside the row
# that the router never saw, so only plain fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
