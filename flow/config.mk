# sar through the stock flow on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# repair margin
# Twice the 25 ps by which the flow's last hold slack has differed from sign-off's on a small block.
export HOLD_SLACK_MARGIN = 0.05

# die and core
# The power ring needs 20 um between core and die. The block is a few hundred square
# microns of cells, so the core is set by the ring and the grid, not by utilisation.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# tracks and routing
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the cells' pitches.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock too, at the leaves and at the root. The tree
# is built on clk alone: the SDC's second clock sits on the chop register's pin, and without
# -clk_nets the tree builder takes the en net that reaches that pin as a clock net. Dummy loads
# are left out, since their floating outputs carry no parasitics.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
	-distance_between_buffers 100 -clk_nets clk -dont_use_dummy_load

# filler
# No decaps, and the fillers go in before detailed routing, which then routes around them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/filler.tcl

# repeatable runs
export NUM_CORES = 2
export OR_SEED = 7
