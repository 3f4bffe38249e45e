# Trim search through the stock ORFS flow on sky130hd
FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/cal_sar.sv
export SDC_FILE = $(FLOW_SOURCE)/cal_sar.sdc

# The RTL is SystemVerilog (logic, always_ff), so Yosys reads it through slang
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Small fixed die
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.45

# Timing repair at both extremes. The kit's fast views stop at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

export OR_SEED = 1
