# Esstash controller on the stock ORFS flow, ihp-sg13g2 with sg13g2_stdcell
FLOW_SRC := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SRC)/..)

export DESIGN_NAME = esstash_ctrl
export DESIGN_NICKNAME = esstash_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/esstash_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SRC)/esstash_ctrl.sdc

# ORFS clears SDC_FILE before clock tree synthesis, so the hook reads this one
export ESSTASH_SDC = $(FLOW_SRC)/esstash_ctrl.sdc

# repair at both corners
export CORNERS = slow fast

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the built tree, so timing is repaired after the
# SDC is read again in the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SRC)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1

# The platform's tracks miss the cell grid
export MAKE_TRACKS = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# no decap in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the kit's Liberty, newer than the platform's copy
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
