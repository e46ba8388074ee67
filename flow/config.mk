# sinc3 in the kit's OpenROAD flow
flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/sinc3.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 2

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Repair against both library corners, with some hold margin, because the stock flow
# otherwise times the typical library alone.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.15

# The port budgets follow the built tree, so the SDC is read again after clock tree
# synthesis and the timing is repaired there. The flow unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export SINC3_SDC = $(SDC_FILE)

# Liberty allows a fanout of 8, on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so ours follow the site and the rows.
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
