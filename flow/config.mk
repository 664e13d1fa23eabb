export DESIGN_NAME     = hompipe_correct
export DESIGN_NICKNAME = hompipe_correct
export PLATFORM        = sky130hd

export HOMPIPE_FLOW  := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES  = $(HOMPIPE_FLOW)../rtl/hompipe_correct.sv
export SDC_FILE       = $(HOMPIPE_FLOW)constraint.sdc

# CORNERS
# The slow corner is below the 1.71 V supply and above 85 C, the fast one above 1.89 V and below -20 C.
LIBRARY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The pins on met3 at the die edge came within spacing of the via stacks of the power rails
# with the default 1 um margin, so the core is kept 5 um inside the die.
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 5
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 1
