# Sequencer through the stock ORFS flow for ihp-sg13g2 (run by flow/flow.py)
FLOW_CONFIG_DIR := $(realpath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = cyclic_seq
export DESIGN_NICKNAME = cyclic_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(realpath $(FLOW_CONFIG_DIR)/../rtl/cyclic_seq.sv)
export SDC_FILE           = $(FLOW_CONFIG_DIR)/cyclic_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners are repaired and reported
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The platform's power ring needs a core of 100 um, 20 um inside the die
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.35

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a milder layer adjustment
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so fill with filler cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED   = 7
