FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = olobiquad_seq
export DESIGN_NICKNAME = olobiquad_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/olobiquad_seq.sv
export SDC_FILE = $(FLOW_DIR)/olobiquad_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 500000

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Pins on Metal3 at the side edges left a spacing error between clk and VDD that the
# detailed router took 70 s of stubborn iterations to clear, so every pin goes on Metal2
# at the top and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# both Liberty corners in every step
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.15

# the kit's fanout limit of 8 binds the tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree builder's latency balancing put seven delay buffers ahead of the gate that makes
# fclk from clk, to match the leaves behind the clock gate. clk then reached that gate after the
# stop register's output, so fclk could dip at each restart at code 0. CTS_ARGS replaces the
# flow's own arguments, so they are all listed here.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay

# repair after the tree is made in the hook, with the SDC read again and the clock propagated.
# The flow has unset SDC_FILE by then, so the hook reads the path from SEQ_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQ_SDC = $(FLOW_DIR)/olobiquad_seq.sdc

# decap cells as filler after routing break the kit's rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl

export NUM_CORES = 2
