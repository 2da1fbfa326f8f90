# banlo_selftest through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
# platform sky130hd). Run by flow/run_flow.sh, which sets the work folder.

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = banlo_selftest
export DESIGN_NICKNAME = banlo_selftest
export PLATFORM        = sky130hd

# The self-test logic; BANLO_RTL (from run_flow.sh) may name other files.
BANLO_RTL ?= $(FLOW_DIR)/../rtl/banlo_selftest.sv
export VERILOG_FILES = $(BANLO_RTL)
export SDC_FILE      = $(FLOW_DIR)/banlo_selftest.sdc
# The stock reader (read_verilog -sv) takes this SystemVerilog; should it
# not, SYNTH_HDL_FRONTEND = slang selects yosys's built-in read_slang.
# Map for speed against the faster clock (DIV16, 5.0 ns): ABC otherwise reads
# no period for two clocks and gives the counter a ripple of half adders.
export ABC_CLOCK_PERIOD_IN_PS = 5000
export ABC_AREA               = 0
# No stock adder map: its half-adder chain is slower than ABC's own increment.
export ADDER_MAP_FILE :=

# A few hundred cells: a small floorplan set by utilisation, no macros.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# The stock flow repairs every corner it is given: slow and fast, the same
# Liberty that flow/slack.tcl loads one at a time. Slow is the cold view
# (ss, 1.60 V, -40 C; the ss_cold corner is 1.62 V, -40 C): at 1.60 V it is
# the slower of the kit's two ss views on this design (worst setup slack
# 0.43 ns against 0.67 ns with ss_100C_1v60). Fast is ff, 1.95 V, -40 C
# (ff_cold is 1.98 V, -40 C).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair past zero, so that the 5% derate at sign-off still leaves slack.
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# Formal equivalence is not part of this check.
export EQUIVALENCE_CHECK = 0
