# IO_CONSTRAINTS: the sides of the SAR logic's pins. The block sits at the macro's bottom edge, under
# the comparator core: what the blocks above take (the DAC code and TRK for both driver rows, WAKE for
# the VCM divider, TOP for the top-plate switches, EN and the clock for the core, the core's decision
# back) leaves by the top edge; the macro's own digital pins (RST_N, PD, TEST, TCODE, DOUT, DONE, CMPO)
# by the bottom edge, which faces the macro's boundary. Each group keeps its order, MSB first from the
# left.
set_io_pin_constraint -region top:* -group -order \
  -pin_names {trk dp[9] dp[8] dp[7] dp[6] dp[5] dp[4] dp[3] dp[2] dp[1] dp[0]}
set_io_pin_constraint -region top:* -group -order -pin_names {wake top en cmp clk}
set_io_pin_constraint -region bottom:* -group -order \
  -pin_names {rst_n pd test tcode[9] tcode[8] tcode[7] tcode[6] tcode[5] tcode[4] tcode[3] tcode[2] tcode[1] tcode[0]}
set_io_pin_constraint -region bottom:* -group -order \
  -pin_names {cmpo done dout[9] dout[8] dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0]}
