export DESIGN_NAME     = march_bist
export DESIGN_NICKNAME = march_bist
export PLATFORM        = ihp-sg13g2

# The run folder holds this file, the SDC, the hooks and the RTL side by side.
export RUN_DIR := $(patsubst %/,%,$(dir $(realpath $(DESIGN_CONFIG))))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(RUN_DIR)/march_bist.sv
export SDC_FILE           = $(RUN_DIR)/constraint.sdc
export MARCH_BIST_SDC     = $(RUN_DIR)/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export DIE_AREA       = 0 0 120 120
export CORE_AREA      = 20 20 100 100
export PLACE_DENSITY  = 0.60
export MAKE_TRACKS    = $(RUN_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets need the built tree, so timing is repaired after the SDC
# is read again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RUN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ROUTING
export FASTROUTE_TCL = $(RUN_DIR)/fastroute.tcl

# Decap cells left out of the fill, which placed before detailed routing is clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
