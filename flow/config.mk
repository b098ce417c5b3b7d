export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sar_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sar_timing.sv) $(abspath $(FLOW_DIR)/../rtl/sar_seq.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at both corners of DVDD, 1.08 V 125 C and 1.32 V -40 C
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The platform's tracks miss the cells' 0.48 x 0.42 um grid: with them and its layer adjustment, global and
# detailed routing took 103 s instead of 30 s.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too: at 100 um between buffers its root drove 16.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# no decaps: they have Metal1 inside the cell, and the fill is placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
