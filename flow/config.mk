# habchop_ctrl on sky130hd through the stock flow, paths from the project root

export DESIGN_NAME     = habchop_ctrl
export DESIGN_NICKNAME = habchop_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = rtl/habchop_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = flow/habchop_ctrl.sdc

# the placed logic fills about 49% of this core
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.5

# The flow repairs one corner unless it is given both ends. The kit has no
# files at 1.62 V or 1.98 V, so the slow end is ss at 1.60 V and -40 C (slower
# than at 100 C on this supply) and the fast end ff at 1.95 V and -40 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
