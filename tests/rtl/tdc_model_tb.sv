`timescale 1ns / 1fs

// The behavioural TDC read by tdc_readout: after a zero trim, 32 conversions at 1.00 ns and 32
// at 1.15 ns; the code sums must differ by 32 x 0.15 ns / step within 2 steps, and every code
// must be valid and unsaturated.
module tdc_model_tb;
  localparam real STEP = 0.0601 - 0.0539;
  logic start = 1'b0, stop = 1'b0, rst_n = 1'b0, trim_req = 1'b0;
  wire early, caught, zero, clear;
  wire [4:0] scnt, fcnt;
  wire [2:0] stap, ftap;
  wire signed [10:0] code;
  wire code_valid, saturated, unshaped, trim_busy, held, guard_hit;
  logic [31:0] weights;
  real interval = 1.0;
  integer sum_a = 0, sum_b = 0, n = 0, bad = 0;

  tdc_behav model (.start, .stop, .zero, .clear, .early, .caught, .scnt, .fcnt, .stap, .ftap);
  tdc_readout #(.RAW_W(18), .WEIGHTS_W(32), .CODE_W(11)) readout (
    .clk(start), .rst_n, .raw({early, caught, scnt, fcnt, stap, ftap}), .weights, .trim_req,
    .trim_load(1'b0), .trim_value(16'd0), .guard_en(1'b0), .trim_now(),
    .tdc_zero(zero), .tdc_clear(clear), .code, .code_valid, .saturated, .unshaped, .held, .guard_hit, .trim_busy);

  initial begin
    weights = {16'($rtoi(6 * 0.0539 / STEP * 256 + 0.5)), 16'd0};
    forever begin
      #10 start = 1'b1;
      #(interval) stop = 1'b1;
      #3 stop = 1'b0;
      #(7 - interval) start = 1'b0;
    end
  end

  initial begin
    #25 rst_n = 1'b1;
    #40 trim_req = 1'b1;
    #20 trim_req = 1'b0;
    wait (!trim_busy);
    repeat (4) @(negedge start);
    repeat (32) begin
      // the code is worked out in the low half: read it just before the rise that takes it
      @(negedge start); #9;
      if (!code_valid || saturated) bad++;
      sum_a += code;
    end
    interval = 1.15;
    @(negedge start);
    repeat (32) begin
      // the code is worked out in the low half: read it just before the rise that takes it
      @(negedge start); #9;
      if (!code_valid || saturated) bad++;
      sum_b += code;
    end
    $display("tdc_model_tb: sums %0d and %0d, expected difference %0.1f", sum_a, sum_b,
             32 * 0.15 / STEP);
    if (bad != 0) $fatal(1, "tdc_model_tb: %0d codes invalid or saturated", bad);
    if ((sum_b - sum_a) - 32 * 0.15 / STEP > 2.0 || (sum_b - sum_a) - 32 * 0.15 / STEP < -2.0)
      $fatal(1, "tdc_model_tb: sums differ from the input by more than 2 steps");
    $display("tdc_model_tb: pass");
    $finish;
  end
endmodule
