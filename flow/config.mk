# The SAR logic (rtl/sar_ctrl.sv) through the stock OpenROAD flow on sky130hd.
# Read by $FLOW_HOME/Makefile through DESIGN_CONFIG; flow/run_flow.sh sets WORK_HOME and the threads.
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

# Slow at both temperature ends, because at 1.60 V the kit's cells are slower cold than hot. Both
# lie below the macro's 1.62 V. Fast: 1.95 V, -40 C, the kit's fastest Liberty (no view reaches the
# 1.98 V maximum).
export CORNERS = slow slow_cold fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.3 ns above zero, so that some margin is left after routing (0.1 ns left 0.09 ns)
export HOLD_SLACK_MARGIN = 0.3
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Each corner's worst setup and hold slack after the final extraction, for scripts/flow_figures.py
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_slack.tcl
