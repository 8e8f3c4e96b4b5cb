FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = korrmac_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)../rtl/korrmac_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_SOURCE)korrmac_ctrl.sdc

# timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60

export OR_SEED = 1

# The gates that the phases drive count as macro sinks, and balancing them
# against the registers put some 270 delay buffers on p1, which did not fit.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
