export DESIGN_NAME     = sairamp_logic
export DESIGN_NICKNAME = sairamp
export PLATFORM        = ihp-sg13g2

# SOURCES
# flow/run.py passes VERILOG_FILES (the Makefile's RTL list) and SDC_FILE on the command line.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# FLOORPLAN
# The stock power ring needs a core of about 100 um, far more than the cells need.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export OR_SEED       = 1

# FINISH
# Decap cells break rule M1.b of the kit's DRC deck, so only fill cells are placed.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
