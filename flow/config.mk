export DESIGN_NAME     = assure_lock_logic
export DESIGN_NICKNAME = assure_lock_logic
export PLATFORM        = sky130hd

export LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# SOURCES
# flow/run passes rtl/*.sv as VERILOG_FILES
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE  = $(LOGIC_FLOW_DIR)/assure_lock_logic.sdc
export LOGIC_SDC = $(LOGIC_FLOW_DIR)/assure_lock_logic.sdc

# CORNERS
# Repair and the final report see the slow and the fast library in one session.
# Synthesis maps on the typical library.
# The cold ss view is slower than the 100 C one at 1.60 V, for setup and for hold, so it is the slow corner.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# The stock repair after the tree runs with budgets against an ideal clock. post_cts.tcl reads the
# constraints again with the tree built, so that the port delays count from the mean clock arrival,
# and repairs then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2 in the kit's rules, so every legalisation pads it
export PRE_DETAIL_PLACE_TCL             = $(LOGIC_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(LOGIC_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(LOGIC_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(LOGIC_FLOW_DIR)/padding.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(LOGIC_FLOW_DIR)/corner_report.tcl
