# sar_ctrl in the stock sky130hd flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_icg.sv $(PROJECT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE = $(SAR_CTRL_SDC)

# Repair at both ends of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Rebuild the port budgets on the built tree before repair. The flow unsets SDC_FILE by the
# time POST_CTS_TCL runs, so the constraints are passed again under a name of their own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SAR_CTRL_SDC = $(FLOW_DIR)/sar_ctrl.sdc

# Small die
export CORE_UTILIZATION = 40
