# Calibration logic on sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_DIR    := $(PROJECT_DIR)/flow
LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Top module, read with band_cal from rtl/
TOP := vco_cal

export DESIGN_NAME   = $(TOP)
export PLATFORM      = sky130hd
export VERILOG_FILES = $(sort $(PROJECT_DIR)/rtl/$(TOP).sv $(PROJECT_DIR)/rtl/band_cal.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# SystemVerilog front end
export SYNTH_HDL_FRONTEND = slang

# Adders through ABC
# The platform maps adders to chains of ha and fa cells, and that carry
# chain put the div_clk edge counter 0.08 ns over its 5.5 ns period at the
# slow corner.
export ADDER_MAP_FILE =

# Timing corners
# The slow corner is ss at -40 C, which is slower than ss at 100 C at 1.60 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# Placing at 0.45 rather than 0.55 halved the detailed route time of this
# seed, with no route violation either way.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# Pad every tie cell before each legalisation
# conb_1 beside some cells breaks npc.2 in the GDS.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/tie_padding.tcl

# Run
export NUM_CORES = 2
export OR_SEED   = 7
