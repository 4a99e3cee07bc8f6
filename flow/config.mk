# sopquint_logic on sky130hd, run by flow/run.py

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sopquint_logic
export DESIGN_NICKNAME = sopquint_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraints.sdc

# yosys's own abc pass turns adders into slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# The kit has no 1.71 V view, so the slow corner takes 1.60 V. Cold is slower than hot there.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# At 40 % and 0.6 one run's router spent 17 minutes on six met1 spacing markers. At 0.5 one li1
# notch at a cell pin passed the router's own check and failed the final one.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.48
export CORE_MARGIN = 2

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
