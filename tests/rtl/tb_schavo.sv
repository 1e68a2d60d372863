`timescale 1ns/1ps
// Self-checking bench of the SAR logic inside the ideal real-number model, with the reset test.
module tb_schavo;
  localparam real TCLK = 312.5;         // ns, 3.2 MHz
  localparam real LSB  = 2.4 / 1024.0;  // V
  localparam real VCMI = 0.6;           // V
  localparam int  WAKE_CYCLES = 4;      // rising edges of WAKE after PD falls

  logic       clk = 1'b0, rst_n = 1'b1, pd, test = 1'b0;
  logic [9:0] tcode = '0;
  real        vinp = VCMI, vinn = VCMI;
  logic [9:0] dout, dp;
  logic       done, cmpo, trk, top, en, wake, cmp;

  schavo_model dut (.clk, .rst_n, .pd, .test, .tcode, .vinp, .vinn, .dout, .done, .cmpo, .trk, .top, .en, .wake,
                    .dp, .cmp);

  // CLK is held low until the reset test before the first edge is done.
  bit clock_on = 0;
  initial begin
    wait (clock_on);
    forever #(TCLK / 2) clk = ~clk;
  end

  // ---- CHECKS AND COUNTS ---------------------------------------------------------------------------
  int    checks = 0, failures = 0, conversions = 0;
  string case_now = "power-up";   // the case being applied
  string case_conv = "power-up";  // the case of the conversion under way (taken at its sampling instant)
  string missed[$];

  function automatic void note_miss(string name);
    foreach (missed[i]) if (missed[i] == name) return;
    missed.push_back(name);
  endfunction

  // A check whose result is x or z fails.
  task automatic check(input bit ok, input string name, input string what);
    checks++;
    if (!ok) begin
      failures++;
      note_miss(name);
      $display("FAIL %0.1f ns, %s: %s", $realtime, name, what);
    end
  endtask

  // Reset test: each output found unknown once reset has been applied counts once.
  localparam int NOUT = 8;
  bit armed = 0;
  bit unknown_seen[NOUT];
  int unknown_outputs = 0;

  task automatic check_known(input string when);
    logic [9:0] value[NOUT];
    string      name[NOUT];
    value = '{dout, 10'(done), 10'(cmpo), 10'(trk), 10'(top), 10'(en), 10'(wake), dp};
    name  = '{"DOUT", "DONE", "CMPO", "TRK", "TOP", "EN", "WAKE", "DP"};
    for (int i = 0; i < NOUT; i++)
      if (!unknown_seen[i] && (^value[i]) === 1'bx) begin
        unknown_seen[i] = 1;
        unknown_outputs++;
        $display("UNKNOWN %0.1f ns, %s: %s %b", $realtime, when, name[i], value[i]);
      end
  endtask

  // ---- INPUT AND IDEAL TRANSFER --------------------------------------------------------------------
  // The input is x in LSB (Vind = x * LSB), driven differentially about VCMI.
  real x = 0.0;

  task automatic set_input(real lsbs);
    x = lsbs;
    vinp = VCMI + lsbs * LSB / 2.0;
    vinn = VCMI - lsbs * LSB / 2.0;
  endtask

  function automatic logic [9:0] ideal_code(real lsbs);
    real code = 512.0 + $floor(lsbs);
    if (code < 0.0) return 10'd0;
    if (code > 1023.0) return 10'd1023;
    return 10'($rtoi(code));
  endfunction

  // Above the threshold of code c: the decision that keeps the bit.
  function automatic logic above(real lsbs, logic [9:0] c);
    return lsbs >= real'(c) - 512.0;
  endfunction

  // ---- REFERENCE SCHEDULE --------------------------------------------------------------------------
  // The cycle number as the logic must count it: 14 at reset or power-down, back to 14 when TEST changes
  // against its captured value in cycles 3..13 (that conversion then ends with no DONE). PD falls only
  // with CLK low here, so the gated clock's rising edges are CLK's.
  int         cyc = 14;
  real        x_sampled;     // the input at the sampling instant (TOP falls at the start of cycle 3)
  bit         ref_test;      // TEST captured at the falling edge of cycle 2
  logic [9:0] ref_tcode;     // TCODE captured there
  logic [9:0] exp_code;
  logic       exp_cmpo;
  bit         exp_done = 0;

  wire running = rst_n && !pd;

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

  always @(posedge clk) if (running) begin
    exp_done = (cyc == 13) && (test == ref_test);
    if (wake_edges < WAKE_CYCLES) wake_edges++;
    if (cyc >= 3 && cyc <= 13 && test != ref_test) cyc = 14;
    else cyc = (cyc + 1) % 16;
    if (cyc == 3) begin
      x_sampled = x;
      case_conv = case_now;
      exp_code  = ref_test ? ref_tcode : ideal_code(x_sampled);
      exp_cmpo  = above(x_sampled, ref_tcode);
    end
  end

  // TEST and TCODE are captured at the falling edge of cycle 2, with the first trial
  always @(negedge clk) if (running && cyc == 2) begin
    ref_test  = test;
    ref_tcode = tcode;
  end

  // DP in bit cycle c: the bits decided so far, then the bit under trial (tester mode: TCODE).
  // (cycle 3: the first trial, loaded at the falling edge of cycle 2)
  function automatic logic [9:0] exp_dp(int c);
    int j;
    if (c == 3) return ref_test ? ref_tcode : 10'h200;
    if (c < 4 || c > 13) return 10'd0;
    if (ref_test) return ref_tcode;
    j = c - 4;
    return (exp_code & ~10'((1 << (10 - j)) - 1)) | 10'(1 << (9 - j));
  endfunction

  // ---- MONITORS ------------------------------------------------------------------------------------
  logic [9:0] last_dout;
  logic       last_cmpo, last_done = 1'b0;
  int         since_done = -1;  // rising edges since the last DONE; -1 after a reset or an abort

  always @(negedge rst_n, posedge pd) since_done = -1;

  // DOUT and CMPO move only at a rising edge that raises DONE, within the 5 ns the monitors allow.
  realtime last_rise = 0.0;
  always @(posedge clk) last_rise = $realtime;
  always @(dout, cmpo) if (armed && rst_n)
    check(exp_done && $realtime - last_rise < 5.0, case_conv,
          $sformatf("DOUT %0d or CMPO %b moved %0.1f ns after a rising edge with no DONE due", dout, cmpo,
                    $realtime - last_rise));

  // The edge monitors run 5 ns after a CLK edge, when the logic's outputs have settled.
  always @(posedge clk) if (armed) begin
    #5;
    check_known($sformatf("cycle %0d", cyc));
    check(wake === exp_wake, case_now, $sformatf("WAKE %b, expected %b, in cycle %0d", wake, exp_wake, cyc));
    if (!running) check_track(case_now, $sformatf("after a rising edge, RST_N %b, PD %b", rst_n, pd));
    if (rst_n && pd) begin
      check(dout === last_dout, case_now, $sformatf("DOUT %0d changed from %0d in power-down", dout, last_dout));
      check(cmpo === last_cmpo, case_now, $sformatf("CMPO %b changed from %b in power-down", cmpo, last_cmpo));
    end
    if (running) begin
      check(top === !(cyc >= 3 && cyc <= 13), case_now, $sformatf("TOP %b in cycle %0d", top, cyc));
      check(en === (cyc >= 4 && cyc <= 13), case_now, $sformatf("EN %b in cycle %0d", en, cyc));
      check(trk === !(cyc >= 4 && cyc <= 13), case_now, $sformatf("TRK %b after the rising edge of cycle %0d", trk, cyc));
      check(dp === exp_dp(cyc), case_conv,
            $sformatf("DP %h, expected %h, in cycle %0d (TEST %b)", dp, exp_dp(cyc), cyc, ref_test));
      check(done === exp_done, case_conv, $sformatf("DONE %b, expected %b, in cycle %0d", done, exp_done, cyc));
      if (done === 1'b1) begin
        check(last_done === 1'b0, case_conv, "DONE high for more than one cycle");
        if (since_done >= 0)
          check(since_done == 16, case_conv, $sformatf("DONE %0d cycles after the previous one", since_done));
        since_done = 0;
      end
      if (since_done >= 0) since_done++;
      if (cyc == 14 && !exp_done) since_done = -1;  // an abort, checked by DONE above
      if (exp_done) begin
        conversions++;
        check(dout === exp_code, case_conv, $sformatf("DOUT %0d, expected %0d (x %0.2f LSB, TEST %b)",
              dout, exp_code, x_sampled, ref_test));
        if (ref_test)
          check(cmpo === exp_cmpo, case_conv, $sformatf("CMPO %b, expected %b (x %0.2f LSB, TCODE %h)",
                cmpo, exp_cmpo, x_sampled, ref_tcode));
        else  // normal mode: the first decision is the MSB's
          check(cmpo === exp_code[9], case_conv, $sformatf("CMPO %b, expected the MSB %b (x %0.2f LSB)",
                cmpo, exp_code[9], x_sampled));
      end else begin
        check(dout === last_dout, case_conv, $sformatf("DOUT %0d changed from %0d without DONE", dout, last_dout));
        check(cmpo === last_cmpo, case_conv, $sformatf("CMPO %b changed from %b without DONE", cmpo, last_cmpo));
      end
    end
    last_dout = dout;
    last_cmpo = cmpo;
    last_done = done;
  end

  always @(negedge clk) if (armed) begin
    #5;
    check_known($sformatf("falling edge of cycle %0d", cyc));
    check(wake === exp_wake, case_now, $sformatf("WAKE %b, expected %b, after the falling edge of cycle %0d", wake,
                                                 exp_wake, cyc));
    if (!running) check_track(case_now, $sformatf("after a falling edge, RST_N %b, PD %b", rst_n, pd));
    if (running) begin
      check(trk === !(cyc >= 3 && cyc <= 13), case_now, $sformatf("TRK %b after the falling edge of cycle %0d", trk, cyc));
      check(dp === ((cyc == 2 || cyc == 3) ? (ref_test ? ref_tcode : 10'h200) : exp_dp(cyc)), case_conv,
            $sformatf("DP %h after the falling edge of cycle %0d (TEST %b)", dp, cyc, ref_test));
      check(dout === last_dout && cmpo === last_cmpo && done === last_done, case_conv,
            "DOUT, CMPO or DONE changed at a falling edge");
    end
  end

  // Reset or power-down: the track state.
  task automatic check_track(input string name, input string when);
    check(trk === 1'b1 && top === 1'b1 && en === 1'b0 && dp === 10'd0 && done === 1'b0, name,
          $sformatf("TRK %b, TOP %b, EN %b, DP %h, DONE %b %s: not the track state", trk, top, en, dp, done, when));
  endtask

  // ---- STIMULUS ------------------------------------------------------------------------------------
  int         centres[]    = '{0, 1, 2, 3, 170, 255, 256, 341, 511, 512, 513, 682, 853, 1020, 1021, 1022, 1023};
  int         thresholds[] = '{1, 2, 256, 511, 512, 513, 768, 1022, 1023};
  logic [9:0] forced[]     = '{10'h003, 10'h155, 10'h200, 10'h2AA, 10'h3FD, 10'h000, 10'h001, 10'h3FF};

  // Conversions run back to back; a new input is applied in cycle 14, well before the sampling instant.
  task automatic wait_cycle(int c);
    do begin
      @(posedge clk);
      #1;
    end while (!(cyc == c && running));
    #49;
  endtask

  // The default case names are set by an if: Icarus 13 gives an empty string (or crashes) for ?: with a
  // $sformatf operand.
  task automatic normal(real lsbs, string name = "");
    case_now = name;
    if (name == "") case_now = $sformatf("normal x %0.2f LSB", lsbs);
    set_input(lsbs);
    test = 1'b0;
    wait_cycle(14);
  endtask

  // TCODE is changed after its capture, in cycles 4 and 11; neither change may reach that conversion.
  task automatic tester(logic [9:0] code, real lsbs, string name = "");
    case_now = name;
    if (name == "") case_now = $sformatf("tester TCODE %h, x %0.2f LSB", code, lsbs);
    set_input(lsbs);
    test = 1'b1;
    tcode = code;
    wait_cycle(4);
    tcode = ~code;
    wait_cycle(11);
    tcode = code ^ 10'h155;
    wait_cycle(14);
  endtask

  // Reset: RST_N low for a while, then high; outputs checked while low and after release, before any edge.
  task automatic reset_pulse(real low_ns, string name);
    rst_n = 1'b0;
    #1;
    check_known({name, ", RST_N just low"});
    check(done === 1'b0 && en === 1'b0 && wake === 1'b0, name,
          $sformatf("DONE %b, EN %b, WAKE %b with RST_N low", done, en, wake));
    #(low_ns - 2.0);
    check_known({name, ", RST_N low"});
    rst_n = 1'b1;
    case_conv = name;
    #1;
    check_known({name, ", RST_N just released"});
    check(wake === exp_wake, name, $sformatf("WAKE %b, expected %b, after RST_N released", wake, exp_wake));
    last_dout = dout;
    last_cmpo = cmpo;
    last_done = done;
  endtask

  // PD raised now for a while (the caller lowers it): the track state and WAKE at once.
  task automatic power_down(real ns, string name);
    pd = 1'b1;
    #1;
    check_known({name, ", PD just high"});
    check_track(name, "with PD just high");
    check(wake === 1'b1, name, $sformatf("WAKE %b with PD just high", wake));
    #(ns - 1.0);
  endtask

  initial begin
    // Power-up with PD high, then with PD low: outputs may be unknown until reset is applied, and CLK
    // has not moved yet. PD leaves its unknown state before the reset, so WAKE stays low (PD has not
    // risen since the reset).
    #10;
    pd = 1'b1;
    #10;
    armed = 1;
    case_now = "reset before the first CLK edge, PD high";
    reset_pulse(200.0, case_now);
    #100;
    check_known("RST_N high, PD high, before the first CLK edge");
    check_track(case_now, "with PD high");
    pd = 1'b0;
    #100;
    case_now = "reset before the first CLK edge, PD low";
    reset_pulse(200.0, case_now);
    #100;
    check_known("RST_N high, before the first CLK edge");
    case_now = "first conversion after reset, x 0.50 LSB";
    set_input(0.5);
    clock_on = 1;
    wait_cycle(14);

    // Code centres across the range
    foreach (centres[i]) normal(real'(centres[i]) - 511.5);

    // A spread of inputs at irregular fractions of an LSB
    for (int k = 0; k < 17; k++) normal(-511.63 + 63.77 * k);

    // 0.25 LSB either side of thresholds
    foreach (thresholds[i]) begin
      normal(real'(thresholds[i]) - 512.0 - 0.25);
      normal(real'(thresholds[i]) - 512.0 + 0.25);
    end

    // Beyond the range, each followed by a conversion in it
    normal(-512.25);
    normal(37.5);
    normal(512.25);
    normal(-37.5);
    normal(-768.0, "normal x -768 LSB (Vind -1.8 V)");
    normal(255.5);
    normal(768.0, "normal x +768 LSB (Vind +1.8 V)");
    normal(-255.5);

    // Tester mode: each forced code 0.25 LSB either side of its threshold
    foreach (forced[i]) begin
      tester(forced[i], real'(forced[i]) - 512.0 + 0.25);
      tester(forced[i], real'(forced[i]) - 512.0 - 0.25);
    end
    normal(88.5, "normal after tester mode");

    // TEST raised in bit cycle 8 of a normal conversion: that conversion ends with no DONE
    case_now = "TEST raised mid-conversion";
    set_input(265.5);
    wait_cycle(8);
    test = 1'b1;
    tcode = 10'h0F0;
    wait_cycle(14);
    set_input(-271.75);
    case_now = "tester after TEST raised mid-conversion";
    wait_cycle(14);

    // TEST lowered in bit cycle 10 of a tester conversion, then the next normal conversion
    case_now = "TEST lowered mid-conversion";
    set_input(-111.5);
    tcode = 10'h30F;
    wait_cycle(10);
    test = 1'b0;
    wait_cycle(14);
    case_now = "normal after TEST lowered mid-conversion";
    wait_cycle(14);

    // TEST pulsed in track only: no change of the conversion's mode
    case_now = "TEST pulsed in track";
    set_input(388.5);
    wait_cycle(0);
    test = 1'b1;
    #100 test = 1'b0;
    wait_cycle(14);

    // Reset in bit cycle 9 (CLK low) for three cycles, released mid-cycle
    case_now = "reset mid-conversion";
    set_input(-300.5);
    wait_cycle(9);
    #130;
    reset_pulse(3.0 * TCLK, case_now);
    wait_cycle(14);
    normal(300.5, "normal after reset mid-conversion");

    // Reset in a tester conversion, then tester mode again
    case_now = "reset mid tester conversion";
    set_input(0.25);
    test = 1'b1;
    tcode = 10'h200;
    wait_cycle(6);
    reset_pulse(TCLK, case_now);
    wait_cycle(14);
    tester(10'h200, -0.25, "tester TCODE 200, x -0.25 LSB, after reset in tester mode");
    normal(-0.25, "normal -0.25 LSB after reset in tester mode");

    // PD raised in bit cycle 8 (CLK low) for three cycles: no DONE, DOUT and CMPO kept; lowered with
    // CLK low, then WAKE for four rising edges and the next conversion
    case_now = "PD mid-conversion";
    set_input(-150.25);
    wait_cycle(8);
    #130;
    power_down(3.0 * TCLK, case_now);
    case_now = "first conversion after PD, x 222.75 LSB";
    set_input(222.75);
    pd = 1'b0;
    wait_cycle(14);
    normal(-222.75, "second conversion after PD");

    // PD raised with CLK high in cycle 6 of a tester conversion; the next conversion is a tester one
    case_now = "PD in a tester conversion";
    set_input(170.25);
    test = 1'b1;
    tcode = 10'h2AA;
    wait_cycle(14);
    wait_cycle(6);
    power_down(2.0 * TCLK + 130.0, case_now);
    case_now = "tester TCODE 2AA, x 170.25 LSB, after PD";
    pd = 1'b0;
    wait_cycle(6);
    tcode = 10'h155;
    wait_cycle(14);
    normal(170.25, "normal after PD in tester mode");

    // RST_N pulsed while PD is high: WAKE low then and after PD falls
    case_now = "reset in power-down";
    set_input(-400.5);
    wait_cycle(10);
    #130;
    power_down(TCLK, case_now);
    reset_pulse(TCLK, case_now);
    #(TCLK);
    pd = 1'b0;
    wait_cycle(14);
    normal(400.5, "normal after reset in power-down");

    // RST_N pulsed in the third cycle of WAKE: WAKE low at once and after
    case_now = "reset in WAKE";
    set_input(11.25);
    wait_cycle(0);
    #130;
    power_down(TCLK, case_now);
    pd = 1'b0;
    repeat (2) @(posedge clk);
    #130;
    reset_pulse(TCLK, case_now);
    wait_cycle(14);
    normal(-11.25, "normal after reset in WAKE");

    #(TCLK * 2);
    check_known("end of run");
    check(conversions >= 80, "run length", $sformatf("only %0d conversions ended with DONE", conversions));

    $display("tb_schavo: %0d checks, %0d conversions, %0d cases with a failed check", checks, conversions, missed.size());
    foreach (missed[i]) $display("MISS %s", missed[i]);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if ($test$plusargs("strict") && (failures != 0 || unknown_outputs != 0)) $fatal(1, "tb_schavo failed");
    $finish;
  end

  // A run that stops short prints no figures, so the command fails.
  initial begin
    #(TCLK * 16 * 200);
    $fatal(1, "tb_schavo: the stimulus did not end within 200 conversions");
  end
endmodule
