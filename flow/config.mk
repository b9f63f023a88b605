export DESIGN_NAME = hawserclock_logic
export DESIGN_NICKNAME = hawserclock_logic
export PLATFORM = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/hawserclock_logic.sdc

export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# core size
# CORE_UTILIZATION would count the ABC buffers that global placement removes, so run_flow.sh
# sizes the core from the unbuffered netlist and passes DIE_AREA and CORE_AREA instead.
export UNBUFFERED_UTILIZATION = 50

# clock tree inside Liberty's fanout limit of 8, which the flow's default clusters break
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run length
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export DETAILED_ROUTE_END_ITERATION = 30
export OR_SEED = 7
