`timescale 1ns/1ps
// sar_ctrl: the SAR logic of Schavo (architecture section 4).
//
// One conversion is 16 cycles of CLK (312.5 ns at 3.2 MHz), numbered 0..15 by a 4-bit counter:
//   cycles 14, 15, 0, 1, 2  track: TRK = TOP = 1 (bottom plates on the input, top plates on VCM)
//   rising edge of 3        TOP = 0: the sampling instant (the top plates float)
//   falling edge in 3       TRK = 0; DP = 0x200 (normal) or TCODE (tester); TEST and TCODE captured
//   cycles 4 .. 13          the ten bit cycles, MSB first, EN = 1. CLK high: precharge and DAC settle;
//                           CLK low: decision. Each next rising edge stores CMP (1 = keep the bit)
//                           into the bit under trial and sets the next trial bit.
//   rising edge of 14       DOUT (normal: the result; tester: the captured TCODE) and CMPO (the first
//                           decision) update with DONE = 1 for one cycle; TRK = TOP = 1, DP = 0.
// A change of TEST against its captured value, seen at a rising edge of cycles 3..13, ends the
// conversion: back to cycle 14 (track), no DONE, DOUT and CMPO kept. RST_N (asynchronous, low)
// puts the counter at 14 and every output at its track value.
//
// TRK and DP change on both edges of CLK: each is the XOR of a rising-edge flop (qp) and a
// falling-edge flop (qn). At any edge only one of the two flops can change, so the XOR makes exactly
// one clean transition (a single-input change of an XOR has no hazard) and the output keeps the
// timing of a flop. Every other output comes straight from a rising-edge flop.
module sar_ctrl (
    input  logic       clk,    // 3.2 MHz conversion clock
    input  logic       rst_n,  // asynchronous reset, active low
    input  logic       test,   // 0: normal conversion; 1: tester mode (forced code)
    input  logic       cmp,    // comparator decision, 1 = input above the trial threshold (keep the bit)
    input  logic [9:0] tcode,  // forced DAC code of tester mode
    output logic       trk,    // 1: bottom plates track the input
    output logic       top,    // 1: top plates on VCM
    output logic       en,     // 1: comparator clocked (bit cycles 4..13)
    output logic [9:0] dp,     // DAC code under trial (bit k drives the 2^k capacitors to VREFP)
    output logic [9:0] dout,   // offset-binary result, valid from DONE to the next DONE
    output logic       done,   // one-cycle pulse when DOUT updates
    output logic       cmpo    // the conversion's first decision (tester mode: the forced code's)
);
  localparam logic [3:0] CYC_SAMPLE = 4'd3;   // TOP falls at its start, TRK at its falling edge
  localparam logic [3:0] CYC_FIRST  = 4'd4;   // first bit cycle (MSB)
  localparam logic [3:0] CYC_LAST   = 4'd13;  // last bit cycle (LSB)
  localparam logic [3:0] CYC_TRACK  = 4'd14;  // track starts here; also the reset state

  logic [3:0] cnt;        // number of the current cycle
  logic       test_q;     // TEST captured at the falling edge of cycle 3
  logic [9:0] tcode_q;    // TCODE captured at the falling edge of cycle 3
  logic       dec1;       // first decision of the conversion (stored at the rising edge of cycle 5)
  logic       trk_p, trk_n;
  logic [9:0] dp_p, dp_n;

  assign trk = trk_p ^ trk_n;
  assign dp  = dp_p ^ dp_n;

  // A conversion is under way from the capture (falling edge in cycle 3) to the rising edge of 14.
  wire in_conv = (cnt >= CYC_SAMPLE) && (cnt <= CYC_LAST);
  wire abort   = in_conv && (test != test_q);
  wire last    = (cnt == CYC_LAST);

  // The bit under trial in cycle cnt (4..13) is 13 - cnt; its one-hot mask and the next bit's.
  logic [9:0] bit_now, bit_next;
  always_comb begin
    bit_now = '0;
    if (cnt >= CYC_FIRST && cnt <= CYC_LAST) bit_now = 10'h200 >> (cnt - CYC_FIRST);
    bit_next = bit_now >> 1;
  end

  // Next trial code at a rising edge in the bit cycles (normal mode): the bit under trial takes CMP
  // and the next bit is set to 1.
  logic [9:0] dp_trial;
  always_comb dp_trial = (cmp ? dp : (dp & ~bit_now)) | bit_next;

  // ---- rising-edge state -------------------------------------------------------------------------
  logic [3:0] cnt_d;
  logic       top_d, en_d, trk_d;
  logic [9:0] dp_d;
  always_comb begin
    cnt_d = abort ? CYC_TRACK : cnt + 4'd1;
    // TOP is low in cycles 3..13; EN is high in cycles 4..13 (both set on the rising edge).
    top_d = !((cnt_d >= CYC_SAMPLE) && (cnt_d <= CYC_LAST));
    en_d  =  (cnt_d >= CYC_FIRST) && (cnt_d <= CYC_LAST);
    // TRK goes back to 1 (and DP to 0) when track starts; otherwise unchanged at a rising edge.
    trk_d = (cnt_d == CYC_TRACK) ? 1'b1 : trk;
    if (cnt_d == CYC_TRACK)                                  dp_d = '0;
    else if (!test_q && cnt >= CYC_FIRST && cnt <= CYC_LAST) dp_d = dp_trial;
    else                                                     dp_d = dp;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt   <= CYC_TRACK;
      top   <= 1'b1;
      en    <= 1'b0;
      trk_p <= 1'b1;
      dp_p  <= '0;
      dec1  <= 1'b0;
      dout  <= '0;
      cmpo  <= 1'b0;
      done  <= 1'b0;
    end else begin
      cnt   <= cnt_d;
      top   <= top_d;
      en    <= en_d;
      trk_p <= trk_d ^ trk_n;
      dp_p  <= dp_d ^ dp_n;
      if (cnt == CYC_FIRST && !abort) dec1 <= cmp;
      done  <= last && !abort;
      if (last && !abort) begin
        dout <= test_q ? tcode_q : dp_trial;
        cmpo <= dec1;
      end
    end
  end

  // ---- falling-edge state: the end of the sampling cycle -----------------------------------------
  wire       load    = (cnt == CYC_SAMPLE);
  wire [9:0] dp_load = test ? tcode : 10'h200;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trk_n   <= 1'b0;
      dp_n    <= '0;
      test_q  <= 1'b0;
      tcode_q <= '0;
    end else if (load) begin
      trk_n   <= 1'b0 ^ trk_p;
      dp_n    <= dp_load ^ dp_p;
      test_q  <= test;
      tcode_q <= tcode;
    end
  end
endmodule
