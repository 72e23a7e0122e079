export DESIGN_NAME = vitra_ctrl
export PLATFORM    = sky130hd

# Sources
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export RTL_DIR ?= $(abspath $(FLOW_DIR)/../rtl)
export VERILOG_FILES = $(RTL_DIR)/vitra_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The slow Liberty is below 1.62 V and above 70 C, and the fast one is the coldest at the
# highest voltage in the kit. 1.95 V falls 30 mV short of 1.98 V, which -40 C more than covers.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Clock tree
# The clocks also reach gates as data. Without -no_insertion_delay the tree builder takes
# those gates for macros and pads the comparator's data path with 3 ns of delay buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# Tie cell padding
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Timing repair after the tree
# Port delays count from the built tree, so the constraints are read again before repair.
# The flow unsets SDC_FILE at that stage, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TIMING_SDC_FILE = $(SDC_FILE)
