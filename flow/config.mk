export DESIGN_NAME = hawserclock_logic
export DESIGN_NICKNAME = hawserclock_logic
export PLATFORM = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/hawserclock_logic.sdc

# repair at both corners, as the routed design is timed
export CORNERS = slow fast

export CORE_UTILIZATION = 50
# spread for pin access, because Metal2 spacing at the pins was what detailed route could not clear
export PLACE_DENSITY = 0.45

# the platform's script leaves 95% of every layer to global route, which piled the wiring onto
# Metal2 over the cell pins and left detailed route with thousands of Metal2 shorts
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# short run: no timing pass in placement, no last gasp or post-route repair, no IR analysis and
# at most 30 detailed-route iterations
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 1
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export DETAILED_ROUTE_END_ITERATION = 30
export OR_SEED = 7
