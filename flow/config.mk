#------------------------------------------------------------------------------
# config.mk  Stock OpenROAD flow settings for vs_seq
#------------------------------------------------------------------------------

SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/..)
SEQ_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = vs_seq
export DESIGN_NICKNAME    = vs_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/vs_seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The flow repairs one corner unless both are given.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The die is sized for two met4 and two met5 straps, not for the cells.
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5.52 5.44 54.28 54.4
export PLACE_DENSITY  = 0.40

# Timing repair
# Repair after the tree runs in the post-CTS hook, with the SDC read again
# so that it sees propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/seq_post_cts.tcl
export SEQ_SDC_FILE           = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 0.5
export HOLD_SLACK_MARGIN      = 0.25
