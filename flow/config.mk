FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
# abc's delay target, pout's period, given here since the SDC sets its periods from variables
export ABC_CLOCK_PERIOD_IN_PS = 3030

# the trim counter's increment is the longest path at pout's rate, so its adder is swapped for a
# faster one after placement where that gains slack
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# the slow Liberty at 1.60 V lies below the 1.71 V supply corner, and the fast one at 1.95 V above 1.89 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair a little past zero, since the routed parasitics move the slack
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# the flow's per-stage reports and its power-grid drop analysis are left out to save time, and
# the routed figures come from figures.tcl instead
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
