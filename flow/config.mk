export DESIGN_NAME = sirta_ctrl
export DESIGN_NICKNAME = sirta_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/sirta_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/sirta_ctrl.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# repair at both corners that the slack is judged at
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
