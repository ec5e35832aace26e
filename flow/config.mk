# Control logic through the stock OpenROAD flow on asap7
export PLATFORM    = asap7
export DESIGN_NAME = cinch_quad_logic
export DESIGN_NICKNAME = cinch_quad_logic

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# Synthesis on the slow Liberty, repair and timing at slow and fast together
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

export OR_SEED = 1
