# DESIGN
export PLATFORM    = asap7
export DESIGN_NAME = dhara_logic

export FLOW_DIR            := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR         := $(abspath $(FLOW_DIR)..)
export VERILOG_FILES        = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE             = $(FLOW_DIR)dhara_logic.sdc
export DHARA_SDC            = $(FLOW_DIR)dhara_logic.sdc
export SYNTH_HDL_FRONTEND   = slang

# The platform's adder map chains FAx1 cells into ripple adders, which
# doubled the delay from tdc_code to the code registers. Without it Yosys
# builds Kogge-Stone adders and ABC maps them.
export ADDER_MAP_FILE =

# CORNERS
# Synthesis maps against the slow Liberty, since the platform's default is
# the fast one. Placement, the tree and routing repair both corners.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION  = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.70

# REPAIR EFFORT
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP  = 1

# CLOCK TREE
# The register port's budgets count from the tree, so the repair after the
# tree runs in our own script, on the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
