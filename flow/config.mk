#------------------------------------------------------------------------------
# config.mk  stock OpenROAD flow of the sequencer
#------------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR  := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

#------------------------------------------------------------------------------
# Sources and constraints
#------------------------------------------------------------------------------

# slang defines SYNTHESIS, so the RTL instantiates the kit's clock gate.
export SYNTH_HDL_FRONTEND     = slang
export VERILOG_FILES          = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE               = $(PROJECT_ROOT)/flow/constraint.sdc
export SEQUENCER_SDC          = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Area mapping gives fewer cells, and every cell leaks into the standby
# current. The 5 ns period leaves room for it.
export ABC_AREA               = 1

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------

# The kit's own Liberty is newer than the platform's copy, and is the one
# that the flow bench times against.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(LIBERTY_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

#------------------------------------------------------------------------------
# Cell set
#------------------------------------------------------------------------------

# Every cell that the sign-off configuration does not list is dont_use,
# because a bench fails on any unlisted cell. The fill cells are physical
# only and never reach a bench.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

ALLOWED_CELLS := $(shell grep -o 'sg13g2_[a-z0-9_]*' $(PROJECT_ROOT)/signoff/logram.toml)
LIBRARY_CELLS := $(shell grep -oP '^\s*cell\s*\x28\s*"?\Ksg13g2_\w+' \
                   $(LIBERTY_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib)
export DONT_USE_CELLS += $(filter-out $(ALLOWED_CELLS) $(FILL_CELLS),$(LIBRARY_CELLS))

#------------------------------------------------------------------------------
# Floorplan and placement
#------------------------------------------------------------------------------

export CORE_UTILIZATION  = 50
export CORE_MARGIN       = 10
export PLACE_DENSITY     = 0.70
export PDN_TCL           = $(PROJECT_ROOT)/flow/pdn.tcl
export MAKE_TRACKS       = $(PROJECT_ROOT)/flow/make_tracks.tcl

# Port buffers are left out because every cell leaks into the standby
# current. The macro's own buffers drive and receive these ports.
export DONT_BUFFER_PORTS = 1

# Timing-driven placement starts by removing every buffer of synthesis, also
# the one that gives SA_PRE_N a driver apart from PRE_N.
export GPL_TIMING_DRIVEN = 0

#------------------------------------------------------------------------------
# Clock tree and repair
#------------------------------------------------------------------------------

# The library's fanout limit of 8 binds the clock tree leaves too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export CTS_BUF_LIST           = sg13g2_buf_1

# The tree builder balances its leaves with dummy inverters that only add
# clock load. They are left out, which needs the whole argument list.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                                -distance_between_buffers $(CTS_BUF_DISTANCE) \
                                -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list $(CTS_BUF_LIST)

# The margins cover the flow bench's 5% derate, about 0.25 ns of setup at
# the 5 ns period.
export SETUP_SLACK_MARGIN     = 0.3
export HOLD_SLACK_MARGIN      = 0.1

# Timing is repaired after the tree, with both clocks, by post_cts.tcl.
# SDC_FILE is unset by then, so the constraints go by a name of their own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

#------------------------------------------------------------------------------
# Routing and run
#------------------------------------------------------------------------------

export FASTROUTE_TCL        = $(PROJECT_ROOT)/flow/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/pre_route.tcl
export NUM_CORES            = 4
export OR_SEED              = 42
