`timescale 1ns/1ps
// sar_cosim: sar_ctrl behind one input vector and one output vector, for ngspice's d_cosim
// (circuits/sar_logic_cosim.spice). Icarus's shim for d_cosim is big-endian: the first digital node
// of the instance's input list drives the vector's most significant bit, and so on down; likewise
// for the outputs. The vectors therefore read in the order of the subcircuit's ports:
//
//   in  = {CLK, RST_N, TEST, CMP, TCODE9 .. TCODE0}                        in[13] = CLK, in[0] = TCODE0
//   out = {~TRK, ~TOP, EN, DP9 .. DP0, DOUT9 .. DOUT0, DONE, CMPO}         out[24] = ~TRK, out[0] = CMPO
//
// TRK and TOP leave inverted (the subcircuit turns them back with a kit inverter): ngspice takes its
// operating point with every bridge at 0, before the logic is first evaluated, and with the
// complements at 0 that operating point is the reset state (TRK = TOP = 1, top plates on VCM, DP = 0),
// as on the chip while RST_N is low, instead of floating top plates.
module sar_cosim (
    input  logic [13:0] in,
    output logic [24:0] out
);
  logic [9:0] dp, dout;
  logic       trk, top, en, done, cmpo;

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
