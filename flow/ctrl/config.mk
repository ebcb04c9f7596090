export DESIGN_NAME = ledrail_ctrl
export PLATFORM    = ihp-sg13g2

CTRL_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
LEDRAIL_ROOT := $(abspath $(CTRL_DIR)/../..)
KIT_LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
# The RTL uses always_ff, logic and localparam int, so it is read by slang.
export VERILOG_FILES      = $(LEDRAIL_ROOT)/rtl/ledrail_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_DIR)/constraint.sdc

# CORNERS
export LIB_FILES      = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The core is sized for the stock grid rather than for the cells. The grid's TopMetal
# straps at a pitch of 75.6 um need a core at least 54 um wide and high, and its rings
# need 17.5 um around the core. The cells fill about 15% of it.
export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60

# ROUTING GRID
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 take pitches of
# 0.48 um in x and 0.42 um in y, and global routing keeps 30% of each layer back.
export MAKE_TRACKS   = $(CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Repair waits for POST_CTS_TCL, where the SDC is read again so that the port
# budgets count from the built tree. SDC_FILE is erased by then, so the script
# takes the path under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_DIR)/post_cts.tcl
export LEDRAIL_CTRL_SDC       = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.2
export TNS_END_PERCENT        = 100

# FILL
# Decap cells placed after detailed routing break the rules, so only fillers go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
