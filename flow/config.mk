export DESIGN_NAME = hatchring_logic
export DESIGN_NICKNAME = hatchring_logic
export PLATFORM = sky130hd
# one thread, because the threaded steps spend more cpu than one thread
# does for the same result
export NUM_CORES = 1

HATCHRING_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(HATCHRING_ROOT)/rtl/*.sv))
export SDC_FILE = $(HATCHRING_ROOT)/flow/constraint.sdc

# the sdc is in ns, which the stock scan of -period would take for ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# the port budgets count from the built tree, so the sdc is read again
# after cts and the repair runs then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HATCHRING_ROOT)/flow/post_cts.tcl
export HATCHRING_SDC = $(SDC_FILE)

# routing
# global route has already run pin access on this placement and stored the
# access points in its odb, so detailed routing reuses them rather than
# repeating the longest step of the flow. DETAILED_ROUTE_ARGS replaces the
# stock arguments, so those are given again here.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# reports
export POST_FINAL_REPORT_TCL = $(HATCHRING_ROOT)/flow/corner_slack.tcl

# no ir drop analysis, which none of the flow's figures needs
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
