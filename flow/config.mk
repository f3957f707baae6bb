# Self-test logic on sky130hd
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
STDCELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/selftest.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair at both ends of the library range, not at typical alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# The power grid's met4 and met5 stripes need a few pitches of core
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.35

# A few dozen flops at 2.56 MHz: timing- and routability-driven placement add only run time
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Two threads: more only contend with the simulations that run beside the flow
export NUM_CORES = 2
