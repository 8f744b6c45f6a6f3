# ifm_encoder through the stock OpenROAD flow on sky130hd:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=...
# (flow/encoder_flow.sh runs it and reads the figures)

# the project's root, from this file's place (kept for the flow's sub-makes)
ifndef ENCODER_ROOT
export ENCODER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif

export DESIGN_NAME     = ifm_encoder
export DESIGN_NICKNAME = ifm_encoder
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/ifm_encoder.sv
export SDC_FILE      = $(ENCODER_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same file by another name
export ENCODER_SDC   = $(ENCODER_ROOT)/flow/constraint.sdc

# SystemVerilog through Yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
# the period in ps, as ABC takes it. Against 10 us the flow's default (speed)
# script maps smaller than its area script: 410 cells and 3,966 um2 against
# 526 and 4,134 (82 of them flops, 48 in the output queue)
export ABC_CLOCK_PERIOD_IN_PS = 10000000

# repair at both corners that the figures are read at (synthesis stays on tt)
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 430 cells after repair: a small core, loosely placed for short routes
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# port budgets follow the built tree: the SDC is read again after the tree,
# then timing is repaired (flow/post_cts.tcl); 0.1 ns of hold margin over
# the 0.05 ns in the SDC covers the flow's estimate against the routed extraction
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ENCODER_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
