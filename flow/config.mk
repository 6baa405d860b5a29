# tdsense_ctrl on the stock flow

export DESIGN_NAME = tdsense_ctrl
export DESIGN_NICKNAME = tdsense_ctrl
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../logic/tdsense_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Skip the repair right after the tree is built, and repair in POST_CTS_TCL once the SDC has been read
# again with the tree in place, so that the port delays count from the mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export TDSENSE_SDC = $(SDC_FILE)

# Routing grid on the cells' pitch
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack of each corner into the final reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl

# The stock 'make lvs' fails on this platform as installed, so the flow stops at the final report and
# LVS is not run.
