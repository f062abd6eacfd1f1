export DESIGN_NAME = sar_sequencer
export DESIGN_NICKNAME = sar_sequencer
export PLATFORM = ihp-sg13g2

sequencer_flow := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(sequencer_flow)/../rtl/sar_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(sequencer_flow)/sar_sequencer.sdc
# the flow unsets SDC_FILE before clock tree synthesis, and post_cts.tcl reads the constraints again
export SEQUENCER_SDC = $(SDC_FILE)
# 1 MHz, in ps
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# clock tree: the libraries allow a fanout of 8, the tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# port budgets follow the built tree, so timing repair after the tree runs in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(sequencer_flow)/post_cts.tcl

# routing on the cells' grid
export MAKE_TRACKS = $(sequencer_flow)/make_tracks.tcl
export FASTROUTE_TCL = $(sequencer_flow)/fastroute.tcl

# fill goes in after routing, where the router never checks it, and decap cells carry Metal1 inside the row
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
