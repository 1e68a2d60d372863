// Wrapper of sar_ctrl with one input and one output vector for ngspice's d_cosim.
`timescale 1ns/1ps
module sar_cosim (
    input  logic [13:0] in,   // {CLK, RST_N, TEST, CMP, TCODE[9:0]}
    output logic [24:0] out   // {~TRK, ~TOP, EN, DP[9:0], DOUT[9:0], DONE, CMPO}
);
  logic [9:0] dp, dout;
  logic       trk, top, en, done, cmpo;

  // TRK and TOP leave inverted: ngspice's operating point, taken with every bridge at 0, is then
  // the reset state (TRK = TOP = 1) instead of floating top plates.
  assign out = {~trk, ~top, en, dp, dout, done, cmpo};

  sar_ctrl u_ctrl (
      .clk  (in[13]),
      .rst_n(in[12]),
      .test (in[11]),
      .cmp  (in[10]),
      .tcode(in[9:0]),
      .trk  (trk),
      .top  (top),
      .en   (en),
      .dp   (dp),
      .dout (dout),
      .done (done),
      .cmpo (cmpo)
  );
endmodule
