// SAR control of Schavo, normal and tester modes.
`timescale 1ns/1ps
module sar_ctrl (
    input  logic       clk,    // 3.2 MHz conversion clock
    input  logic       rst_n,  // asynchronous reset, active low
    input  logic       pd,     // power-down, asynchronous; CLK is gated off outside while high
    input  logic       test,   // 0: normal conversion; 1: tester mode (forced code)
    input  logic       cmp,    // 1: keep the bit under trial
    input  logic [9:0] tcode,  // forced code of tester mode
    output logic       trk,    // 1: bottom plates track the input
    output logic       top,    // 1: top plates on VCM
    output logic       en,     // 1: comparator clocked (cycles 4..13)
    output logic       wake,   // 1: VCM divider's wake path on (power-down and its first cycles after)
    output logic [9:0] dp,     // DAC code under trial
    output logic [9:0] dout,   // offset-binary result
    output logic       done,   // one-cycle pulse when DOUT updates
    output logic       cmpo    // first decision of the conversion
);
  localparam logic [3:0] CYC_LOAD   = 4'd2;   // TEST and TCODE captured, the first trial loaded, in its middle
  localparam logic [3:0] CYC_SAMPLE = 4'd3;   // TOP falls at its start, TRK in its middle
  localparam logic [3:0] CYC_FIRST  = 4'd4;   // first bit cycle (MSB)
  localparam logic [3:0] CYC_LAST   = 4'd13;  // last bit cycle (LSB)
  localparam logic [3:0] CYC_TRACK  = 4'd14;  // track starts, also the reset state
  localparam int         WAKE_CYCLES = 4;     // rising edges of WAKE after power-down ends
  // cnt runs 14, 15, 0, 1, 2 from the reset state: WAKE falls at the edge that brings it here, one
  // cycle before TOP falls (WAKE_CYCLES at most 4)
  localparam logic [3:0] CYC_WAKE_END = 4'(CYC_TRACK + WAKE_CYCLES);

  logic [3:0] cnt;        // current cycle
  logic       test_q;     // TEST captured at the falling edge of cycle 2
  logic [9:0] tcode_q;    // TCODE captured at the falling edge of cycle 2
  logic       dec1;       // first decision, stored at the rising edge of cycle 5
  logic       trk_p, trk_n;
  logic [9:0] dp_p, dp_n;

  // Power-down resets the conversion state as RST_N does; DOUT and CMPO keep their last values.
  wire arst_n = rst_n && !pd;

  // TRK and DP change on both edges: each is the XOR of a rising-edge and a falling-edge flop, and
  // only one of the two changes at any edge, so the XOR gives one hazard-free transition.
  assign trk = trk_p ^ trk_n;
  assign dp  = dp_p ^ dp_n;

  // conversion under way: cycle 3 (TEST captured in the middle of cycle 2) to the rising edge of 14
  wire in_conv = (cnt >= CYC_SAMPLE) && (cnt <= CYC_LAST);
  wire abort   = in_conv && (test != test_q);
  wire last    = (cnt == CYC_LAST);

  // bit under trial (13 - cnt) and the next one, one-hot
  logic [9:0] bit_now, bit_next;
  always_comb begin
    bit_now = '0;
    if (cnt >= CYC_FIRST && cnt <= CYC_LAST) bit_now = 10'h200 >> (cnt - CYC_FIRST);
    bit_next = bit_now >> 1;
  end

  // next trial: the bit under trial takes CMP, the next bit is set
  logic [9:0] dp_trial;
  always_comb dp_trial = (cmp ? dp : (dp & ~bit_now)) | bit_next;

  // RISING-EDGE STATE
  logic [3:0] cnt_d;
  logic       top_d, en_d, trk_d;
  logic [9:0] dp_d;
  always_comb begin
    cnt_d = abort ? CYC_TRACK : cnt + 4'd1;
    // TOP low in cycles 3..13, EN high in cycles 4..13
    top_d = !((cnt_d >= CYC_SAMPLE) && (cnt_d <= CYC_LAST));
    en_d  =  (cnt_d >= CYC_FIRST) && (cnt_d <= CYC_LAST);
    // TRK back to 1 and DP to 0 when track starts
    trk_d = (cnt_d == CYC_TRACK) ? 1'b1 : trk;
    if (cnt_d == CYC_TRACK)                                  dp_d = '0;
    else if (!test_q && cnt >= CYC_FIRST && cnt <= CYC_LAST) dp_d = dp_trial;
    else                                                     dp_d = dp;
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      cnt   <= CYC_TRACK;
      top   <= 1'b1;
      en    <= 1'b0;
      trk_p <= 1'b1;
      dp_p  <= '0;
      dec1  <= 1'b0;
      done  <= 1'b0;
    end else begin
      cnt   <= cnt_d;
      top   <= top_d;
      en    <= en_d;
      trk_p <= trk_d ^ trk_n;
      dp_p  <= dp_d ^ dp_n;
      if (cnt == CYC_FIRST && !abort) dec1 <= cmp;
      done  <= last && !abort;
    end
  end

  // RESULT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout <= '0;
      cmpo <= 1'b0;
    end else if (last && !abort) begin
      dout <= test_q ? tcode_q : dp_trial;
      cmpo <= dec1;
    end
  end

  // WAKE
  // WAKE drives analog switches, so it is a gate of two flops of which only one changes at a time, or
  // both towards WAKE = 1 (PD rising). pd_seen is clocked by PD and cleared by RST_N alone; wake_done
  // is cleared by PD alone, so RST_N falling moves only pd_seen.
  // PD falling while CLK is high gives a rising edge at the logic as the resets release. That edge is
  // harmless: from the reset state it moves only cnt[0] (14 to 15; every other flop's D, wake_done's
  // too, equals its reset value), and WAKE is counted on cnt, so a missed edge delays WAKE and TOP alike.
  logic pd_seen, wake_done;

  always_ff @(posedge pd or negedge rst_n) begin
    if (!rst_n) pd_seen <= 1'b0;
    else        pd_seen <= 1'b1;
  end

  always_ff @(posedge clk or posedge pd) begin
    if (pd) wake_done <= 1'b0;
    else    wake_done <= wake_done || (cnt_d == CYC_WAKE_END);
  end

  assign wake = pd_seen && !wake_done;

  // FALLING-EDGE STATE: the first trial is loaded in the middle of cycle 2, a whole cycle before TRK
  // falls in the middle of cycle 3, so that the DAC's code has settled when its drivers leave the input
  // (while TRK is high the drivers hold the bottom plates on the input whatever DP; in the drawn macro
  // DP reached the far driver row up to 1 ns after TRK, and the wrong reference drove a top plate
  // 0.26 V past its window, MA-6)
  wire       load    = (cnt == CYC_LOAD);
  wire       release_trk = (cnt == CYC_SAMPLE);
  wire [9:0] dp_load = test ? tcode : 10'h200;

  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) begin
      trk_n   <= 1'b0;
      dp_n    <= '0;
      test_q  <= 1'b0;
      tcode_q <= '0;
    end else begin
      if (load) begin
        dp_n    <= dp_load ^ dp_p;
        test_q  <= test;
        tcode_q <= tcode;
      end
      if (release_trk) trk_n <= 1'b0 ^ trk_p;
    end
  end
endmodule
