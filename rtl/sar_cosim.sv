// Wrapper of sar_ctrl with one input and one output vector for ngspice's d_cosim.
`timescale 1ns/1ps
module sar_cosim (
    input  logic [14:0] in,   // {CLK, RST_N, PD, TEST, CMP, TCODE[9:0]}
    output logic [25:0] out   // {~TRK, ~TOP, EN, WAKE, DP[9:0], DOUT[9:0], DONE, CMPO}
);
  logic [9:0] dp, dout;
  logic       trk, top, en, wake, done, cmpo;

  // TRK and TOP leave inverted: ngspice's operating point, taken with every bridge at 0, is then
  // the reset state (TRK = TOP = 1) instead of floating top plates. WAKE = 0 there is its normal state.
  assign out = {~trk, ~top, en, wake, dp, dout, done, cmpo};

  sar_ctrl u_ctrl (
      .clk  (in[14]),
      .rst_n(in[13]),
      .pd   (in[12]),
      .test (in[11]),
      .cmp  (in[10]),
      .tcode(in[9:0]),
      .trk  (trk),
      .top  (top),
      .en   (en),
      .wake (wake),
      .dp   (dp),
      .dout (dout),
      .done (done),
      .cmpo (cmpo)
  );
endmodule
