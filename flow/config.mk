export DESIGN_NAME = tomvara_ctrl
export DESIGN_NICKNAME = tomvara_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(TOMVARA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TOMVARA_ROOT)/flow/constraint.sdc

# SYNTHESIS
# The platform's full-adder map gives ripple chains that miss the slow corner by
# 9 ns on the lock detector's difference path, so ABC builds the adders itself.
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CORNERS
# The flow repairs at both corners at once, and synthesises at typical.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# TIMING REPAIR AFTER THE TREE
# The port delays count from the registers' mean clock arrival, which exists only
# once the tree is built, so the repair runs from our own hook after the SDC is
# read again. SDC_FILE is unset by then, so the path goes under our own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TOMVARA_ROOT)/flow/post_cts.tcl
export TOMVARA_SDC = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2, so it is padded before each legalisation.
export PRE_DETAIL_PLACE_TCL = $(TOMVARA_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(TOMVARA_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(TOMVARA_ROOT)/flow/padding.tcl
