FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# the stock flow clears SDC_FILE before the post-tree hook, so the hook reads this one
export CTRL_SDC = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# repair at both corners; the slow corner is the lowest supply, the fast one the highest, each at its worst temperature
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN      = 0.15
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

export NUM_CORES = 2
