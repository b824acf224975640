# cal_sar on the stock OpenROAD flow, sky130hd
FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_sar
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/cal_sar.sv)
export SDC_FILE      = $(FLOW_SOURCE)/cal_sar.sdc

export CORE_UTILIZATION = 20

# repair and report at both library corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The resizer deletes the hand-placed clock and reset buffers at placement unless they
# are marked dont_touch. The reset buffer is released again before the clock tree, or
# hold repair stops with RSZ-3009.
export PRE_FLOORPLAN_TCL = $(FLOW_SOURCE)/keep_cells.tcl
export PRE_CTS_TCL       = $(FLOW_SOURCE)/release_reset_buffer.tcl
