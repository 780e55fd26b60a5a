export DESIGN_NAME ?= pecsamp_ctrl
export PLATFORM     = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../*.sv))
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs one corner unless it is given both, each with the kit's
# own Liberty. Synthesis maps to the platform's typical Liberty either way.
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
