# SAR controller on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(REPO_DIR)/rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the SDC's period as picoseconds unless told
export ABC_CLOCK_PERIOD_IN_PS = 15380

# Buffer the inputs only
# Each output drives one nearby driver input, and a port buffer would take 0.2 ns of its budget.
export BUFFER_PORTS_ARGS = -inputs

# Floorplan
# The die is fixed at the size that 35 % utilization gave the first routed controller, so that the
# datasheet's area holds and the pins keep clear of the power grid at the die's edge.
export DIE_AREA = 0 0 92.99 92.99
export CORE_AREA = 1.38 2.72 91.54 89.76
export PLACE_DENSITY = 0.6

# Time and repair at the slow corner, hot and cold, and the fast corner
# At 1.60 V the kit's cells are slower at -40 C than at 100 C, so the slow corner is timed at both.
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Routing takes back part of what repair wins on the placed estimate, so repair aims past zero.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Repair after the tree, with the port delays read again against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Build the tree without a wide-spacing rule
# The tree is collapsed onto its root after it is built (post_cts.tcl), and the root net's rule then
# reaches every register's clock pin, where the detailed router could not clear its spacing.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none
export SCOLA_SDC = $(SDC_FILE)
