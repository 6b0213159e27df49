export DESIGN_NAME = ampcal_ctrl
export PLATFORM    = ihp-sg13g2

AMPCAL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AMPCAL_ROOT := $(abspath $(AMPCAL_FLOW)/..)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(AMPCAL_ROOT)/rtl/ampcal_pkg.sv $(AMPCAL_ROOT)/rtl/ampcal_ctrl.sv
export SDC_FILE      = $(AMPCAL_FLOW)/ampcal_ctrl.sdc

# The flow erases SDC_FILE before its post-CTS hook, which reads the constraints again.
export AMPCAL_SDC = $(SDC_FILE)

# LIBERTY
# The kit's own views, not the platform's older copies. The nearest to the analog slow_cold (ss, 1.08 V, 0 C) and
# fast_hot (ff, 1.32 V, 70 C) corners are slow 1.08 V 125 C and fast 1.32 V -40 C.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(AMPCAL_FLOW)/make_tracks.tcl

# TIMING REPAIR
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port delays count from the built tree, so timing is repaired in the hook once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AMPCAL_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(AMPCAL_FLOW)/fastroute.tcl

# Decap cells placed after routing break the deck's rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
