`timescale 1ns/1ps
// schavo_model: the converter as charge on two top plates, a comparator with offset and noise, and the
// SAR logic itself (rtl/sar_ctrl.sv). Parameters from +params=FILE (scripts/model.py writes it from the
// block benches); with none, the converter is ideal.
module schavo_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,     // power-down: the logic reset and its clock gated off; VCM is not modelled
    input  logic       test,
    input  logic [9:0] tcode,
    input  real        vinp,   // V
    input  real        vinn,   // V
    output logic [9:0] dout,
    output logic       done,
    output logic       cmpo,
    output logic       trk,
    output logic       top,
    output logic       en,
    output logic       wake,
    output logic [9:0] dp,
    output logic       cmp     // 1 = keep the bit
);
  // bit k's capacitance a side, k = 0..9, and the dummy (k = 10), fF; the top plates' parasitic, fF
  real cp[0:10], cn[0:10];
  real cpar_p, cpar_n;
  real vcm, vrefp, vrefn;   // V
  real vos;                 // comparator offset at its input (core INP - INN at the flip), V
  real vn;                  // decision noise, rms at the comparator's input, V (an estimate)
  integer seed;

  // charge on each top plate at the sampling instant (TOP falls), fC
  real qp, qn;
  // the top plates' voltages for the trial code on DP, V
  real vxp, vxn;

  // the macro's gate at the CLK pin
  wire clki = clk && !pd;

  sar_ctrl u_logic (
      .clk(clki), .rst_n, .pd, .test, .cmp, .tcode, .trk, .top, .en, .wake, .dp, .dout, .done, .cmpo
  );

  // ---- parameters -------------------------------------------------------------------------------
  function automatic void set_ideal();
    for (int k = 0; k < 10; k++) begin
      cp[k] = real'(1 << k) * 10.0;
      cn[k] = real'(1 << k) * 10.0;
    end
    cp[10] = 10.0;
    cn[10] = 10.0;
    cpar_p = 0.0;
    cpar_n = 0.0;
    vcm    = 0.9;
    vrefp  = 1.2;
    vrefn  = 0.0;
    vos    = 0.0;
    vn     = 0.0;
    seed   = 1;
  endfunction

  // One "name value" pair a line; an unknown name or a line that does not parse stops the run.
  task automatic read_params(input string path);
    integer fd, n, k;
    string  name;
    real    value;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("MODEL ERROR: cannot open the parameter file %s", path);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f\n", name, value);
      if (n == 2) begin
        if      (name == "vcm")      vcm    = value;
        else if (name == "vrefp")    vrefp  = value;
        else if (name == "vrefn")    vrefn  = value;
        else if (name == "vos_mv")   vos    = value * 1e-3;
        else if (name == "noise_uv") vn     = value * 1e-6;
        else if (name == "seed")     seed   = $rtoi(value);
        else if (name == "cpar_p")   cpar_p = value;
        else if (name == "cpar_n")   cpar_n = value;
        else if (name == "cp_dummy") cp[10] = value;
        else if (name == "cn_dummy") cn[10] = value;
        else if ($sscanf(name, "cp%d", k) == 1 && k >= 0 && k < 10) cp[k] = value;
        else if ($sscanf(name, "cn%d", k) == 1 && k >= 0 && k < 10) cn[k] = value;
        else begin
          $display("MODEL ERROR: unknown parameter %s in %s", name, path);
          $fatal(1);
        end
      end else if (n > 0 || !$feof(fd)) begin
        $display("MODEL ERROR: a line of %s does not read as 'name value'", path);
        $fatal(1);
      end
    end
    $fclose(fd);
  endtask

  initial begin
    string path;
    set_ideal();
    if ($value$plusargs("params=%s", path)) read_params(path);
  end

  // ---- the DAC: charge at the sampling instant, then the top plates for each trial code ------------
  function automatic real ctot(input bit p);
    real c = p ? cpar_p : cpar_n;
    for (int k = 0; k <= 10; k++) c += p ? cp[k] : cn[k];
    return c;
  endfunction

  // Sampling: the top plates at VCM, every bottom plate at its input. A plate's charge is C (Vtop - Vbottom);
  // the parasitic's other plate is ground.
  always @(negedge top) begin
    qp = (ctot(1) - cpar_p) * (vcm - vinp) + cpar_p * vcm;
    qn = (ctot(0) - cpar_n) * (vcm - vinn) + cpar_n * vcm;
  end

  // Conversion: bit k of the P side on VREFP when DP[k], of the N side when not DP[k]; the P dummy on
  // VREFN, the N dummy on VREFP. Charge is kept: Vtop = (q + sum C Vbottom) / Ctot.
  function automatic real top_plate(input bit p, input logic [9:0] code);
    real s = p ? qp : qn;
    for (int k = 0; k < 10; k++) begin
      if (p) s += cp[k] * (code[k] ? vrefp : vrefn);
      else   s += cn[k] * (code[k] ? vrefn : vrefp);
    end
    s += p ? cp[10] * vrefn : cn[10] * vrefp;
    return s / ctot(p);
  endfunction

  // ---- the comparator: XN drives the core's INP, XP its INN; it decides as CLK falls in a bit cycle -
  real draw;
  always @(negedge clki) begin
    if (en && !trk) begin
      vxp  = top_plate(1, dp);
      vxn  = top_plate(0, dp);
      draw = vn * real'($dist_normal(seed, 0, 1000000)) * 1e-6;
      cmp <= (vxn - vxp - vos + draw) >= 0.0;   // a tie keeps the bit, as the transfer's floor does
    end
  end

  initial cmp = 1'b0;
endmodule
