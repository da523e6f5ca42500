# flow: sar_ctrl on sky130hd
export DESIGN_NAME = sar_ctrl
export PLATFORM    = sky130hd

TOP := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES      = $(TOP)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TOP)/flow/sar_ctrl.sdc

# slow and cold, fast and hot
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBDIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45

# global routing has found the access points
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

# margins
export HOLD_SLACK_MARGIN = 0.1
