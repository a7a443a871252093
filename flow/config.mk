# Controller flow settings

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd
export NUM_CORES       = 2

# Route the build's own netlist, the one that the transistor benches simulate
export VERILOG_FILES       = $(CTRL_ROOT)/rtl/ctrl.sv
export SYNTH_NETLIST_FILES = $(CTRL_ROOT)/build/ctrl/ctrl_flow.v
export SDC_FILE           = $(CTRL_ROOT)/flow/ctrl.sdc
export CTRL_SDC           = $(CTRL_ROOT)/flow/ctrl.sdc

# Floorplan for a few dozen cells
export DIE_AREA     = 0 0 50 50
export CORE_AREA    = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5

# Repair at the slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Keep the SLEEP delay chain through every repair
export PRE_FLOORPLAN_TCL = $(CTRL_ROOT)/flow/dont_touch.tcl

# Repair after the tree with the clock propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_ROOT)/flow/post_cts.tcl

# PD gates the clock ahead of its flip-flops, where the flow's own path reports never end.
export SKIP_REPORT_METRICS = 1
