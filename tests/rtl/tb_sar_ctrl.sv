`timescale 1ns/1ps
// tb_sar_ctrl: self-checking bench of sar_ctrl (rtl/sar_ctrl.sv) with an ideal comparator.
//
// The input is a number x in LSB (x = 512 + Vind / LSB); the comparator keeps a bit when the input
// is above the trial code's threshold, cmp = (x >= T). Its decision settles while CLK is low and holds
// through CLK high, as the core's SR stage does. A reference of the schedule (cycle number, capture,
// abort, power-down) runs beside the logic and every half cycle checks TRK, TOP, EN, WAKE, DP, DONE
// against it, DOUT and CMPO at every DONE, that DOUT and CMPO change only with DONE (or reset), and that
// no output is unknown once reset has been applied. The logic's clock is gated off while PD is high, as
// in the macro. Cases: normal codes (0, 1, 511, 512, 1023, middle codes and beyond the range), tester
// mode with TCODE changed after its capture, TEST toggled mid-conversion, reset mid-conversion,
// power-down mid-conversion and released at either CLK level, reset with PD high. Exits non-zero
// ($fatal) on any failed check.
module tb_sar_ctrl;
  localparam real TCLK = 312.5;  // ns, 3.2 MHz

  localparam int  WAKE_CYCLES = 4;

  logic       clk = 1'b0, rst_n = 1'b1, pd = 1'b0, test = 1'b0, cmp = 1'b0;
  logic [9:0] tcode = '0;
  logic       trk, top, en, wake, done, cmpo;
  logic [9:0] dp, dout;

  // the macro's gate at the CLK pin
  wire clk_gated = clk && !pd;

  sar_ctrl dut (.clk(clk_gated), .*);

  always #(TCLK / 2) clk = ~clk;

  // Ideal comparator: decides 20 ns into CLK low on the code on the DAC, holds until the next decision.
  real x = 0.0;
  always @(negedge clk) begin
    #20;
    cmp <= (x >= real'(dp));
  end

  int checks = 0, failures = 0, conversions = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic logic [9:0] ideal_code(real v);
    if (v < 0.0) return 10'd0;
    if (v >= 1023.0) return 10'd1023;
    return 10'($rtoi($floor(v)));
  endfunction

  // ---- reference of the schedule ----------------------------------------------------------------
  int         cyc = 14;        // cycle number as the logic should count it
  bit         ref_test;        // TEST as captured at the falling edge of cycle 2
  logic [9:0] ref_tcode;       // TCODE as captured
  logic [9:0] exp_dout, exp_code;
  logic       exp_cmpo;
  bit         exp_done = 0;
  bit         armed = 0;       // reset has been applied: outputs must be known from now on
  logic [9:0] last_dout;
  logic       last_cmpo;

  wire        running = rst_n && !pd;

  always @(negedge rst_n, posedge pd) begin
    cyc = 14;
    exp_done = 0;
  end

  // WAKE: from a rise of PD with RST_N high until WAKE_CYCLES rising edges after PD falls
  bit pd_seen = 0;
  int wake_edges = 0;
  always @(negedge rst_n) pd_seen = 0;
  always @(posedge pd) begin
    if (rst_n) pd_seen = 1;
    wake_edges = 0;
  end
  wire exp_wake = pd_seen && (pd || wake_edges < WAKE_CYCLES);

  always @(negedge clk) if (running && cyc == 2) begin
    ref_test  = test;
    ref_tcode = tcode;
    exp_code  = ref_test ? ref_tcode : ideal_code(x);
    exp_cmpo  = ref_test ? (x >= real'(ref_tcode)) : (x >= 512.0);
  end

  always @(posedge clk) if (running) begin
    exp_done = (cyc == 13) && (test == ref_test);
    if (wake_edges < WAKE_CYCLES) wake_edges++;
    if (cyc >= 3 && cyc <= 13 && test != ref_test) cyc = 14;  // abort to track
    else cyc = (cyc + 1) % 16;
  end

  // Expected DP in cycle c of the current conversion (after that cycle's rising edge): the first trial
  // from the falling edge of cycle 2 (cycle 3 whole), then the bits decided and the bit under trial.
  function automatic logic [9:0] exp_dp(int c);
    int j;
    if (c == 3) return ref_test ? ref_tcode : 10'h200;
    if (c < 4 || c > 13) return 10'd0;
    if (ref_test) return ref_tcode;
    j = c - 4;  // bits already decided
    return (exp_code & ~10'((1 << (10 - j)) - 1)) | 10'(1 << (9 - j));
  endfunction

  // Checks 5 ns after each edge (the logic's outputs have settled).
  always @(posedge clk) if (armed) begin
    #5;
    check(wake === exp_wake, $sformatf("WAKE=%b, expected %b, after a rising edge", wake, exp_wake));
    if (!running) check_track("after a rising edge");
    if (running) begin
      check(top == !(cyc >= 3 && cyc <= 13), $sformatf("TOP=%b in cycle %0d", top, cyc));
      check(en == (cyc >= 4 && cyc <= 13), $sformatf("EN=%b in cycle %0d", en, cyc));
      check(trk == !(cyc >= 4 && cyc <= 13), $sformatf("TRK=%b after the rising edge of cycle %0d", trk, cyc));
      check(dp == exp_dp(cyc), $sformatf("DP=%h, expected %h, in cycle %0d", dp, exp_dp(cyc), cyc));
      check(done == exp_done, $sformatf("DONE=%b, expected %b, in cycle %0d", done, exp_done, cyc));
      if (exp_done) begin
        conversions++;
        check(dout == exp_code, $sformatf("DOUT=%0d, expected %0d (x=%0.2f, test=%b)", dout, exp_code, x, ref_test));
        check(cmpo == exp_cmpo, $sformatf("CMPO=%b, expected %b (x=%0.2f, test=%b)", cmpo, exp_cmpo, x, ref_test));
      end else begin
        check(dout == last_dout && cmpo == last_cmpo, "DOUT/CMPO changed without DONE");
      end
    end else if (rst_n) begin
      check(dout == last_dout && cmpo == last_cmpo, "DOUT/CMPO changed in power-down");
    end
    last_dout = dout;
    last_cmpo = cmpo;
  end

  always @(negedge clk) if (armed) begin
    #5;
    check(wake === exp_wake, $sformatf("WAKE=%b, expected %b, after a falling edge", wake, exp_wake));
    if (!running) check_track("after a falling edge");
  end

  always @(negedge clk) if (armed && running) begin
    #5;
    check(trk == !(cyc >= 3 && cyc <= 13), $sformatf("TRK=%b after the falling edge of cycle %0d", trk, cyc));
    check(dp == ((cyc == 2 || cyc == 3) ? (ref_test ? ref_tcode : 10'h200) : exp_dp(cyc)),
          $sformatf("DP=%h after the falling edge of cycle %0d", dp, cyc));
    check(dout == last_dout && cmpo == last_cmpo, "DOUT/CMPO changed at a falling edge");
  end

  // No unknown on any output once reset has been applied, at any time. (The XOR reduction is unknown
  // when any bit is; Icarus's $isunknown misreads a concatenation.)
  wire [25:0] outs = {trk, top, en, wake, dp, dout, done, cmpo};
  always @(outs, posedge clk, negedge clk)
    if (armed) check((^outs) !== 1'bx, $sformatf("unknown output %b", outs));

  // Reset or power-down: the track state.
  task automatic check_track(string when);
    check(trk && top && !en && dp == 0 && !done,
          $sformatf("TRK=%b TOP=%b EN=%b DP=%h DONE=%b %s, RST_N=%b PD=%b, not the track state", trk, top, en, dp,
                    done, when, rst_n, pd));
  endtask

  // ---- stimulus -----------------------------------------------------------------------------------
  // Conversions run back to back; new stimulus is applied just after each DONE (cycle 14).
  task automatic wait_cycle(int c);
    do begin
      @(posedge clk);
      #1;
    end while (!(cyc == c && running));
    #49;
  endtask

  task automatic normal(real v);
    x = v;
    test = 1'b0;
    wait_cycle(14);  // the conversion of v has ended (checked by the monitors)
  endtask

  // PD raised now for a while (the caller lowers it): the track state, WAKE, DOUT and CMPO kept.
  task automatic power_down(real ns, string where);
    logic [9:0] dout_before = dout;
    logic       cmpo_before = cmpo;
    pd = 1'b1;
    #1;
    check_track({"at PD in ", where});
    check(wake, {"WAKE low at PD in ", where});
    check(dout == dout_before && cmpo == cmpo_before, {"DOUT/CMPO moved at PD in ", where});
    #(ns - 1.0);
  endtask

  // Exactly one conversion with DONE before the next cycle 14 (its code is checked by the monitors).
  task automatic expect_one_conversion(string what);
    int earlier = conversions;
    wait_cycle(14);
    check(conversions == earlier + 1, $sformatf("%0d conversions %s, expected one", conversions - earlier, what));
  endtask

  task automatic tester(logic [9:0] code, real v);
    x = v;
    test = 1'b1;
    tcode = code;
    wait_cycle(6);           // captured at the falling edge of cycle 3: change TCODE now
    tcode = ~code;
    wait_cycle(14);
  endtask

  initial begin
    // Reset applied at power-up: every output must be known and at its track value.
    #0.2 rst_n = 1'b0;
    #1;
    armed = 1;
    #1;
    check(trk && top && !en && !wake && dp == 0 && dout == 0 && !done && !cmpo, "outputs at reset");
    #(TCLK * 2.3) rst_n = 1'b1;
    wait_cycle(14);

    // Normal conversions: codes at their centres, both ends, beyond the range both ways.
    normal(0.5);
    normal(1.5);
    normal(511.5);
    normal(512.5);
    normal(1023.5);
    normal(170.5);
    normal(853.5);
    normal(341.2);
    normal(682.9);
    normal(255.5);
    normal(256.5);
    normal(-7.0);
    normal(1100.0);
    normal(3.5);

    // Tester mode: each code at +/-0.5 LSB from its threshold, TCODE changed after the capture.
    tester(10'h003, 3.5);
    tester(10'h003, 2.5);
    tester(10'h155, 341.5);
    tester(10'h155, 340.5);
    tester(10'h200, 512.5);
    tester(10'h200, 511.5);
    tester(10'h2AA, 682.5);
    tester(10'h3FD, 1020.5);
    tester(10'h3FD, 1021.5);
    normal(600.5);  // back to normal: the next conversion is right

    // TEST raised mid-conversion (bit cycle 8): abort, no DONE, DOUT/CMPO kept; then a tester
    // conversion; TEST lowered mid-conversion; then a normal one.
    x = 777.5;
    wait_cycle(8);
    test = 1'b1;
    tcode = 10'h0F0;
    x = 240.5;
    wait_cycle(14);  // reached by the abort
    check(!done, "no DONE at the abort");
    wait_cycle(6);
    tcode = 10'h3FF;
    wait_cycle(14);  // the tester conversion's DONE (checked by the monitors)
    x = 400.5;
    wait_cycle(10);
    test = 1'b0;     // lowered mid-conversion: abort
    wait_cycle(14);
    wait_cycle(14);  // the next normal conversion of 400.5
    normal(123.5);

    // TEST pulsed before the capture only (cycle 0): not a change of the conversion's mode.
    x = 900.5;
    wait_cycle(0);
    test = 1'b1;
    #100 test = 1'b0;
    wait_cycle(14);

    // Reset mid-conversion (CLK low of bit cycle 9), released mid-cycle; the next conversion is right.
    x = 300.5;
    wait_cycle(9);
    #130;
    rst_n = 1'b0;
    #1;
    check(trk && top && !en && !wake && dp == 0 && dout == 0 && !done && !cmpo, "outputs at reset mid-conversion");
    #(TCLK * 3);
    rst_n = 1'b1;
    last_dout = dout;
    last_cmpo = cmpo;
    wait_cycle(14);
    normal(900.5);

    // PD raised in bit cycle 7 (CLK low) for three cycles: no DONE, DOUT and CMPO kept, the track state
    // and WAKE at once; lowered with CLK low, then WAKE for four rising edges and the next conversion.
    x = 450.5;
    wait_cycle(7);
    #130;
    power_down(TCLK * 3, "bit cycle 7");
    x = 612.5;
    pd = 1'b0;
    expect_one_conversion("after PD in bit cycle 7");

    // PD raised with CLK high in the last bit cycle: the conversion ends with no DONE.
    x = 100.5;
    wait_cycle(13);
    power_down(TCLK * 2 + 130, "the last bit cycle");
    pd = 1'b0;
    expect_one_conversion("after PD in the last bit cycle");

    // A tester conversion cut by PD in cycle 6 and resumed: the next one converts TCODE again.
    x = 341.5;
    test = 1'b1;
    tcode = 10'h155;
    wait_cycle(14);
    wait_cycle(6);
    #130;
    power_down(TCLK * 2, "a tester conversion");
    pd = 1'b0;
    wait_cycle(6);
    tcode = 10'h0AA;  // after its capture
    wait_cycle(14);
    normal(200.5);

    // PD lowered with CLK high: the gated clock rises as the resets release, and the logic may or may
    // not count that edge. Either way WAKE must fall one cycle before TOP and the conversion be right,
    // so the reference takes the logic's cycle (14 or 15) and runs on from it.
    x = 700.5;
    wait_cycle(9);
    #130;
    power_down(TCLK, "bit cycle 9");
    @(posedge clk);
    #50;
    pd = 1'b0;
    #1;
    check(dut.cnt == 4'd14 || dut.cnt == 4'd15, $sformatf("cycle %0d after PD fell with CLK high", dut.cnt));
    cyc = dut.cnt;
    wake_edges = (dut.cnt == 4'd15);
    expect_one_conversion("after PD fell with CLK high");

    // RST_N pulsed while PD is high: WAKE stays low (PD has not risen since the reset), and the
    // conversions after PD are normal.
    x = 500.5;
    wait_cycle(5);
    #130;
    power_down(TCLK, "bit cycle 5, before RST_N");
    rst_n = 1'b0;
    #1;
    check(trk && top && !en && !wake && dp == 0 && dout == 0 && !done && !cmpo, "outputs at reset in power-down");
    #(TCLK);
    rst_n = 1'b1;
    #1;
    check(!wake, "WAKE high after RST_N released in power-down");
    #(TCLK);
    pd = 1'b0;
    expect_one_conversion("after RST_N in power-down");

    // RST_N pulsed in the third cycle of WAKE: WAKE low at once and after.
    x = 800.5;
    wait_cycle(0);
    #130;
    power_down(TCLK, "track");
    pd = 1'b0;
    @(posedge clk);
    @(posedge clk);
    #130;
    rst_n = 1'b0;
    #1;
    check(!wake, "WAKE high with RST_N low");
    #(TCLK);
    rst_n = 1'b1;
    expect_one_conversion("after RST_N in WAKE");
    normal(50.5);

    #(TCLK * 2);
    if (conversions < 30) check(0, $sformatf("only %0d conversions ended with DONE", conversions));
    $display("tb_sar_ctrl: %0d checks, %0d failures, %0d conversions", checks, failures, conversions);
    if (failures != 0) $fatal(1, "tb_sar_ctrl FAILED");
    $display("tb_sar_ctrl PASSED");
    $finish;
  end

  initial begin
    #(TCLK * 16 * 100);
    $fatal(1, "tb_sar_ctrl: timeout");
  end
endmodule
