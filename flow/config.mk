# witlev_logic on sky130hd, read by the stock flow through DESIGN_CONFIG
export DESIGN_NAME = witlev_logic
export DESIGN_NICKNAME = witlev_logic
export PLATFORM = sky130hd

export FLOW_DIRECTORY := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIRECTORY)../rtl/witlev_logic.sv \
                      $(FLOW_DIRECTORY)../rtl/witlev_mode.sv \
                      $(FLOW_DIRECTORY)../rtl/witlev_cal.sv
export SDC_FILE = $(FLOW_DIRECTORY)witlev_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 30% of the synthesized area gives the block of about 280 cells and 36 pins
# a core of about 87 um a side, three pitches of the power grid's 27 um met4
# and met5 stripes, with room for the port and hold buffers that repair adds.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# timing repair after the tree, with the port budgets moved onto it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIRECTORY)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The flow unsets SDC_FILE before the clock tree, so the hook finds the SDC
# under a name of its own.
export WITLEV_SDC = $(SDC_FILE)

# slack at each corner, antennas and unrouted nets on the final layout
export POST_FINAL_REPORT_TCL = $(FLOW_DIRECTORY)final_report.tcl
