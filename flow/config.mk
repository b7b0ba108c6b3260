FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gleak_digital
export DESIGN_NICKNAME = gleak_digital
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_DIR)/build/flow

export VERILOG_FILES = $(PROJECT_DIR)/rtl/gleak_digital.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/gleak_digital.sdc
export ABC_CLOCK_PERIOD_IN_PS = 195312

# both corners lie just outside the specification's range (1.7 to 1.9 V, -40 to 105 C),
# since the kit has no views at its edges
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# port budgets count from the built tree, so timing is repaired after the SDC has been read
# again in post_cts.tcl, which finds it under a name of its own because the flow unsets SDC_FILE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export GLEAK_SDC = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2 in the kit's rules, so it is padded at every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_ties.tcl

# to shorten the run, timing is repaired once after the tree and not again on global-route
# parasitics, and the supply drop is not analysed
export SKIP_INCREMENTAL_REPAIR = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export NUM_CORES = 2
