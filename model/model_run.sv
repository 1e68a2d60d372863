`timescale 1ns/1ps
// model_run: converts a list of inputs with schavo_model and writes one code a line.
// +inputs=FILE: one "vinp vinn" pair (V) a line, one conversion each; +codes=FILE: the codes written;
// +params=FILE: the model's parameters (none: ideal). CLK 3.2 MHz, as on the chip.
module model_run;
  localparam real TCLK = 312.5;   // ns
  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, test = 1'b0;
  logic [9:0] tcode = '0;
  real vinp = 0.6, vinn = 0.6;
  logic [9:0] dout, dp;
  logic done, cmpo, trk, top, en, wake, cmp;

  schavo_model u_adc (.*);

  always #(TCLK / 2) clk = ~clk;

  integer fin, fout, n, count;
  real a, b;
  string in_path, out_path;
  initial begin
    if (!$value$plusargs("inputs=%s", in_path) || !$value$plusargs("codes=%s", out_path)) begin
      $display("MODEL ERROR: give +inputs=FILE and +codes=FILE");
      $fatal(1);
    end
    fin = $fopen(in_path, "r");
    fout = $fopen(out_path, "w");
    if (fin == 0 || fout == 0) begin
      $display("MODEL ERROR: cannot open %s or %s", in_path, out_path);
      $fatal(1);
    end
    count = 0;
    #(TCLK * 2.25) rst_n = 1'b1;
    while (!$feof(fin)) begin
      n = $fscanf(fin, "%f %f\n", a, b);
      if (n != 2) begin
        if (n <= 0 && $feof(fin)) break;
        $display("MODEL ERROR: line %0d of %s does not read as 'vinp vinn'", count + 1, in_path);
        $fatal(1);
      end
      // the input is set during track, before TOP falls; the code comes with the next DONE
      vinp = a;
      vinn = b;
      @(posedge done);
      @(negedge clk);
      $fdisplay(fout, "%0d", dout);
      count = count + 1;
    end
    $fclose(fout);
    $display("model_run: %0d conversions", count);
    $finish;
  end
endmodule
