# nowra_ctrl through the stock ORFS flow on sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nowra_ctrl
export DESIGN_NICKNAME = nowra_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/nowra_ctrl.sv
export SDC_FILE = $(FLOW_DIR)nowra_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 162760

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The block holds under ten registers. The core is sized for two met4 and
# two met5 power straps, not by utilisation.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.35

# conb_1 gets room on each side before every legalisation (npc.2)
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)padding.tcl
