# vdc_ctrl through the stock flow on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = vdc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/vdc_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/vdc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# two threads, so the flow shares the machine with other jobs
export NUM_CORES = 2

# floorplan
# The power grid needs a core of about 29 um a side, far more than 15 cells fill.
# The core's edges lie on the unithd grid (0.46 by 2.72 um).
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5.52 5.44 39.56 38.08

# timing corners, both at the controller's VOUT supply
# ss at -40 C is slower on setup than ss at 100 C at 1.60 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# each corner's own worst slack, written after the finish report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
