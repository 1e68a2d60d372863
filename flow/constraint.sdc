# CLOCK
# 3.2 MHz, 50% duty. Both edges are timed: TRK and DP change on both, and CMP arrives after the
# falling edge to be stored at the next rising one.
set period 312.5
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# The bench's 1 ns edges reach the logic through the macro's clkbuf_4.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# Setup keeps 0.5 ns for the bench clock's jitter and duty-cycle error, which half-cycle paths see.
# Hold is checked at one edge, where neither counts.
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# DERATE (cells and nets, every corner)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# CMP comes from the comparator's SR stage through a buf_1, after the falling edge: at most the
# 120 ns decision-time limit plus 5 ns for the core's clock gates, the buffer and the wire; at least
# 2 ns for the fastest decision on a large input.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports cmp]
set_input_delay -clock clk -clock_fall -max 125 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 2 [get_ports cmp]

# RST_N, TEST and TCODE come from the chip's registers on the rising edge: at most 50 ns of the
# chip's own logic and wire, at least 1 ns for one register's clock-to-output and the wire. RST_N is
# asserted at any time, but its release must come from the chip's reset synchroniser, so it is timed
# (recovery and removal at both edges) like the others.
set chip_inputs [get_ports {rst_n test tcode[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $chip_inputs
set_input_delay -clock clk -max 50 $chip_inputs
set_input_delay -clock clk -min 1 $chip_inputs

# PD is asynchronous and not timed: while it is high the logic is held in reset with CLK gated off
# outside, and a release that races a CLK edge moves one flop only (rtl/sar_ctrl.sv). It also clocks
# the flop that holds WAKE high, which no clock is declared for, since WAKE is a level for the analog.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports pd]
set_false_path -from [get_ports pd]

# OUTPUTS TO THE DAC AND THE CORE
# Each edge leaves 5 ns for the logic's update: the DAC settles in the next 60 ns and EN must
# be steady long before the falling edge gates the comparator's clock. Timed against both edges
# because TRK and DP change on both; these analog inputs have no hold need. Every line but the first
# adds its delay: without -add_delay the rising edge's minimum dropped the falling edge's maximum, and
# outputs launched at the rising edge were given 161 ns instead of 5 ns.
set analog_outputs [get_ports {trk top en wake dp[*]}]
set_output_delay -clock clk -max [expr {$period / 2 - 5}] $analog_outputs
set_output_delay -clock clk -clock_fall -max [expr {$period / 2 - 5}] -add_delay $analog_outputs
set_output_delay -clock clk -min 0 -add_delay $analog_outputs
set_output_delay -clock clk -clock_fall -min 0 -add_delay $analog_outputs

# Loads: the gates of twenty bottom-plate drivers on TRK (about 150 fF), one MSB driver pair on a
# DP bit (35 fF), the top-plate switches' inverter on TOP, the core's clock gates on EN and the VCM
# divider's two wake switches on WAKE, each with about 200 um of wire (30 fF).
set_load 0.18 [get_ports trk]
set_load 0.065 [get_ports {dp[*]}]
set_load 0.04 [get_ports {top en wake}]

# OUTPUTS TO THE CHIP
# The chip's registers take DOUT, DONE and CMPO at the next rising edge: up to 100 ns for its wire
# and logic, and 1 ns of hold for its register and the skew between its clock tree and the macro's.
set chip_outputs [get_ports {dout[*] done cmpo}]
set_output_delay -clock clk -max 100 $chip_outputs
set_output_delay -clock clk -min -1 $chip_outputs
set_load 0.05 $chip_outputs
