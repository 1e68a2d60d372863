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

# Floorplan: a flat block for the macro's bottom edge, no wider than the comparator core above it
# (189.7 um): 184 x 48.96 um, 16 rows of 394 sites inside a margin of 3 sites and one row (37% of the
# core taken after synthesis, 49% after the hold repair).
export DIE_AREA = 0 0 184 48.96
export CORE_AREA = 1.38 2.72 182.62 46.24
export PLACE_DENSITY = 0.5

# Pins: the analog side on the top edge, the macro's digital pins on the bottom edge (flow/io.tcl),
# two met2 tracks apart. Each signal pin is drawn in metal too (flow/pin_metal.tcl, before the final
# DEF), so that its label lies on metal that is made: the GDS writer puts a pin on the pin purpose only.
export IO_CONSTRAINTS = $(PROJECT)/flow/io.tcl
export PLACE_PINS_ARGS = -min_distance 0.92
export PRE_FINAL_REPORT_TCL = $(PROJECT)/flow/pin_metal.tcl

# Six cells of the flow's own copy of the library differ from the kit's (sky130A under PDK_ROOT) in
# poly, contacts or implant; the flow writes its copy into the GDS, and Magic's full rules refuse
# clkdlybuf4s15_1 and buf_16 there (licon.8a). Only cells equal to the kit's are used.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1 \
  sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__and2_0 sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__a2111o_1

# Each corner's worst setup and hold slack after the final extraction, for scripts/flow_figures.py
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_slack.tcl
