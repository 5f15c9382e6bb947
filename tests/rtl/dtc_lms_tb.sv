`timescale 1ns / 1ps

// dtc_lms (mu = 2^-5, its reset step) around a plant of the DTC path: the edge that carried
// residue r reaches the TDC (g - g_true)*r DTC steps late, plus a phase offset and drift; the TDC
// quantises it in steps of 1.4 DTC steps with its residue carried (first-order shaping). Checks:
//  1. alpha = 1/2, LMS from 0.96*g_true: within 1 % of g_true after 3000 cycles, within 1 % at
//     the end of each later window, cal_fail clear;
//  2. alpha = 0 (FCW 12.0) with a phase drift of 20 codes over the run: g never moves,
//     cal_fail clear; alpha = 1/2 with a 5-code offset from the true g: within 1 %; alpha = 1/2
//     from 0.97*g_true with a drift of 20 codes over the run: within 1 %;
//  3. a g_true beyond the top rail: cal_fail set, g back at the value the run started from; a
//     g_true 10 % above the preset: cal_fail set as g leaves +-5 % of the preset, g back at it;
//  4. a preset (FCW write) loads the new g and clears cal_fail;
//  5. a sign check: from 1.04*g_true at alpha = 3/8 g falls;
//  6. a near-integer word, alpha = 1/1024 (a carry every 1024 cycles), from 0.97*g_true: within
//     1 % after 40 carries.
module dtc_lms_tb;

  logic refck = 1'b0, rst_n;
  logic preset = 1'b0, enable = 1'b0, alpha_zero = 1'b0;
  logic [15:0] g_preset = '0, g;
  logic [3:0]  mu_shift = 4'd5;
  logic signed [11:0] error = '0;
  logic        error_valid = 1'b0, running, cal_fail;
  logic [19:0] residue = '0;

  always #10 refck = ~refck;

  dtc_lms u_lms (
    .clk(refck), .rst_n, .preset, .g_preset, .enable, .alpha_zero, .mu_shift,
    .error, .error_valid, .residue, .g, .running, .cal_fail
  );

  int  failures = 0;
  real q = 0.0;                 // TDC residue carried
  real alpha_r = 0.0, r_acc = 0.0;
  real g_true = 281.0, offset_codes = 0.0, drift_per_cycle = 0.0;
  localparam real DTC_PER_CODE = 1.4;

  function real g_real();
    g_real = $itor(g) / 64.0;
  endfunction

  // one cycle: the edge with residue r_acc, its code, both presented before the fall
  task automatic cycles(input int n);
    real x, v;
    int  e;
    for (int i = 0; i < n; i++) begin
      @(posedge refck);
      x = (g_real() - g_true) * r_acc / DTC_PER_CODE + offset_codes;
      offset_codes += drift_per_cycle;
      v = x + q;
      e = $rtoi($floor(v + 0.5));
      q = v - e;
      error = 12'(e);
      error_valid = 1'b1;
      residue = 20'($rtoi(r_acc * 1048576.0));
      @(negedge refck);
      #1;
      r_acc = r_acc + alpha_r;
      if (r_acc >= 1.0) r_acc -= 1.0;
    end
  endtask

  task automatic load(input real g0, input real alpha);
    alpha_r = alpha;
    r_acc = alpha;
    alpha_zero = (alpha == 0.0);
    @(posedge refck);
    g_preset = 16'($rtoi(g0 * 64.0));
    preset = 1'b1;
    @(negedge refck);
    #1 preset = 1'b0;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      $display("FAIL %s (g = %.3f, cal_fail %b)", what, g_real(), cal_fail);
      failures++;
    end else
      $display("ok   %s (g = %.3f)", what, g_real());
  endtask

  real g_start;

  initial begin
    #1 rst_n = 1'b0;
    #34 rst_n = 1'b1;

    // 1. convergence from 0.96 g at alpha = 1/2
    g_true = 281.0; offset_codes = 0.0; drift_per_cycle = 0.0;
    load(0.96 * g_true, 0.5);
    enable = 1'b1;
    cycles(3000);
    check($abs(g_real() - g_true) < 0.01 * g_true && !cal_fail, "alpha 1/2 from 0.96 g: within 1 % after 3000 cycles");
    for (int k = 0; k < 4; k++) begin
      cycles(1000);
      check($abs(g_real() - g_true) < 0.01 * g_true, "alpha 1/2: still within 1 %");
    end

    // 5. sign: from 1.04 g at alpha = 3/8 (a word like 14.375)
    load(1.04 * g_true, 0.375);
    cycles(3000);
    check(g_real() < 1.04 * g_true - 5.0 && $abs(g_real() - g_true) < 0.01 * g_true && !cal_fail,
          "alpha 3/8 from 1.04 g: falls to within 1 %");

    // 2. FCW 12.0 with a drift of 20 codes: g frozen
    load(0.9 * g_true, 0.0);
    g_start = g_real();
    drift_per_cycle = 20.0 / 5000.0;
    offset_codes = -10.0;
    cycles(5000);
    check(g_real() == g_start && !cal_fail && !running, "alpha 0 with a 20-code drift: g constant, cal_fail clear");
    //    alpha 1/2 with a steady 5-code offset from the true g: the difference takes it out
    offset_codes = 5.0; drift_per_cycle = 0.0;
    load(g_true, 0.5);
    cycles(5000);
    check($abs(g_real() - g_true) < 0.01 * g_true && !cal_fail, "alpha 1/2 with a 5-code offset: g within 1 %");
    //    alpha 1/2 from 0.97 g with a drift of 20 codes over 5000 cycles
    offset_codes = -10.0; drift_per_cycle = 20.0 / 5000.0;
    load(0.97 * g_true, 0.5);
    cycles(5000);
    check($abs(g_real() - g_true) < 0.01 * g_true && !cal_fail, "alpha 1/2 from 0.97 g with a 20-code drift: g within 1 %");
    offset_codes = 0.0; drift_per_cycle = 0.0;

    // 6. a near-integer word: a carry every 1024 cycles
    load(0.97 * g_true, 1.0 / 1024.0);
    cycles(40 * 1024);
    check($abs(g_real() - g_true) < 0.01 * g_true && !cal_fail, "alpha 1/1024 from 0.97 g: within 1 % after 40 carries");

    // 3. a calibration that can't succeed: the DTC would need 1100 steps a DCO period
    g_true = 1100.0;
    load(1000.0, 0.5);
    cycles(20000);
    check(cal_fail && g_real() == 1000.0 && !running, "g_true beyond the rail: cal_fail set, last good g kept");
    //    a true g 10 % above the preset: g leaves +-5 % of it
    g_true = 281.0 * 1.1;
    load(281.0, 0.5);
    cycles(6000);
    check(cal_fail && g_real() == 281.0 && !running, "g_true 10 % above the preset: cal_fail set at +5 %, preset kept");

    // 4. a preset clears it and loads the new gain
    g_true = 281.0;
    load(275.0, 0.5);
    check(!cal_fail && g_real() == 275.0, "preset on a word write: new g, cal_fail clear");
    cycles(3000);
    check($abs(g_real() - g_true) < 0.01 * g_true && !cal_fail, "after the preset: converges again");

    // disabled: no learning
    enable = 1'b0;
    load(0.8 * g_true, 0.5);
    cycles(3000);
    check(g_real() == 0.8 * 281.0 || $abs(g_real() - 224.8) < 0.02, "enable low: g held at the preset");

    if (failures == 0) $display("PASS dtc_lms_tb");
    else $display("%0d failures", failures);
    $finish;
  end

endmodule
