# Stock ORFS flow on the control logic, sky130hd
DITRA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
DITRA_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ditra_ctrl
export DESIGN_NICKNAME = ditra_ctrl
export PLATFORM = sky130hd

# The RTL is SystemVerilog, read by the read_slang frontend built into Yosys
export VERILOG_FILES = $(sort $(wildcard $(DITRA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(DITRA_ROOT)/flow/constraint.sdc

# The flow repairs only the corners it is given, so both ends are listed
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DITRA_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(DITRA_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 65
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
