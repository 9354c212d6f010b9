# CURB test controller, stock flow settings

export CURB_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = curb_test
export DESIGN_NICKNAME = curb_test
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CURB_FLOW)/../rtl/curb_test.sv
export SDC_FILE = $(CURB_FLOW)/curb_test.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Time both ends of the supply range while repairing
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Keep every clock net within the Liberty fanout limit of 8, built from buf_1 without delay cells
# Outside a test only the synchronisers, the armed flag and the clock gate take the clock, so the
# tree's own buffers are a large part of the logic's power. Balancing the free branch against the
# gated one put three buffers ahead of those flops. Without it the flow fixes hold on the data
# paths instead, whose buffers idle outside a test. The arguments replace the stock ones.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -no_insertion_delay

# Put the tracks on the cells' grid and lighten the layer adjustment
export MAKE_TRACKS = $(CURB_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(CURB_FLOW)/fastroute.tcl

# Fill gaps with plain fill cells, without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
