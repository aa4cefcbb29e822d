export PROJECT_DIR := $(realpath $(dir $(DESIGN_CONFIG))..)

export PLATFORM    = asap7
export DESIGN_NAME = strobe_ctrl

export VERILOG_FILES      = $(addprefix $(PROJECT_DIR)/,$(shell cat $(PROJECT_DIR)/rtl/strobe_ctrl.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

# slvt throughout: the trim path (band scale, product, clamp) needs it to meet one cycle at the slow corner, and
# one library set a corner keeps the flow short
export ASAP7_USE_VT = SLVT

# synthesis at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ps, for the 5% derate and the skew that the fast corner adds to hold paths
export HOLD_SLACK_MARGIN  = 25
export SETUP_SLACK_MARGIN = 25

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50
