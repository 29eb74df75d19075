flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = esker_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(flow_dir)/../rtl/esker_ctrl.sv)
export SDC_FILE           = $(flow_dir)/esker_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(flow_dir)/tracks.tcl

# timing repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# The filler holds no decap cells. It is placed after detailed routing, where decap cells can
# break the kit's design rules.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
