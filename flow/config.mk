# rq_ctrl through OpenROAD-flow-scripts for sky130hd; flow/run.sh passes this file as DESIGN_CONFIG

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rq_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/rq_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# read by the clock tree hook, where SDC_FILE is no longer set
export RQ_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The stock reader (read_verilog -sv) is Yosys's own; slang reads the casts, the enum and the
# automatic function as SystemVerilog defines them. read_slang is built into this Yosys.
export SYNTH_HDL_FRONTEND = slang
# 8 ns needs no speed mapping; the stock flow would take the SDC's period as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 8000
export ABC_AREA = 1

# Timing and repair at both ends of the kit's range, as the logic runs at either. Synthesis maps
# on the platform's typical Liberty (LIB_FILES).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The port delays count from the clock's mean arrival once the tree is built, so timing is
# repaired after the SDC is read again (flow/post_cts.tcl), not by the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# worst slack at each corner after routing, for benches/flow.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a small die: a few hundred cells at 40 % of the core
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100

# The installed flow's lvs target fails: flow/run.sh stops at the final report and runs no LVS,
# which is for Magic and Netgen.
