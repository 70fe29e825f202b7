export DESIGN_NAME = lavra_ctrl
export PLATFORM    = ihp-sg13g2

LAVRA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LAVRA_ROOT := $(abspath $(LAVRA_FLOW)/..)

# SOURCES
export VERILOG_FILES      = $(LAVRA_ROOT)/rtl/lavra_sar.sv $(LAVRA_ROOT)/rtl/lavra_ctrl.sv
export SDC_FILE           = $(LAVRA_FLOW)/lavra_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC's period is a Tcl variable, which the platform's sed cannot read.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# MACHINE
# At most two cores, as other simulations share the machine.
export NUM_CORES = 2
export OR_SEED   = 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(LAVRA_FLOW)/tracks.tcl

# TIMING REPAIR
# Setup repair aims 0.6 ns past 200 MHz. A 250 MHz clock takes 0.5 ns from the
# decision and array driver paths, and with 0.05 ns its slack was 0.004 ns.
export SETUP_SLACK_MARGIN = 0.6
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the tree too. At 100 um the root
# buffer drove all 16 leaf buffers, and 50 um puts a level between them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
export FASTROUTE_TCL = $(LAVRA_FLOW)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
