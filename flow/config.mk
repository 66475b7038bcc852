flow_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PDK_ROOT ?= /opt/pdk
liberty_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/sequencer.sv)
export SDC_FILE = $(flow_dir)/constraint.sdc

# the flow would otherwise take the SDC's 20 (ns) as 20 ps
export ABC_CLOCK_PERIOD_IN_PS = 20000
export ABC_AREA = 1

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export OR_SEED = 1

# two threads, the flow's share of the machine
export NUM_CORES = 2
