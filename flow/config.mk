HOWRIP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = howrip_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(HOWRIP_FLOW)/../rtl/howrip_trim.sv
export SDC_FILE           = $(HOWRIP_FLOW)/howrip_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and sign-off at both ends of the library
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The platform's routing tracks miss the cells' pin grid, and pin access then took some
# 20 s in each routing step; on the cells' pitches the flow runs in half the time.
export MAKE_TRACKS   = $(HOWRIP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HOWRIP_FLOW)/fastroute.tcl

# the library's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
