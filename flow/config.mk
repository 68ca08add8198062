flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
liberty_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/trim_search.sv
export SDC_FILE = $(flow_dir)/trim_search.sdc

# slow and fast ends of the cell library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# the flow would read the first period in the SDC as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 31250

export CORE_UTILIZATION = 40

export OR_SEED = 1
export NUM_CORES = 2
