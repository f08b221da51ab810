export DESIGN_NAME = sar_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.55

# tracks on the cells' own grid
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 also binds the clock tree, so leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree
# ORFS unsets SDC_FILE before the post-CTS hook, so the constraints reach it under a name of their own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SAR_TRIM_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# slack of each corner in the final metrics
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
