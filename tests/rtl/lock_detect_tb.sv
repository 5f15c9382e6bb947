`timescale 1ns / 1ps

// lock_detect with the DIV count of freq_search's Gray counter. DIV is a clock of the reference
// period times (1 - ppm*1e-6), its edges about 1 ns after REF rise with up to +-0.4 ns of
// deterministic wander. Checks: a good lock for five windows (no lol, locked after the first
// window); 100 ppm (no lol: within the 200 ppm limit); 300 ppm (lol by count within two
// windows); 31 saturated codes (no lol), 32 (lol by saturation); 31 cycles with no code entered,
// one code, 31 more (no lol), then 32 in a row (lol, cause no code); band 255 at fine 64 for 32
// cycles (lol by rail), band 255 at fine 63 (none); disarmed with everything wrong (none); an
// ACQUIRE timeout while disarmed (counted, cause timeout, no lol pulse).
module lock_detect_tb;

  logic refck = 1'b0, rst_n, div = 1'b0;
  logic arm = 1'b0, saturated = 1'b0, code_in = 1'b1, timeout = 1'b0;
  logic [7:0] band = 8'd128;
  logic [6:0] fine = 7'd32;
  logic       lol, locked, busy, fine_phase, done, sync, mod_extra;
  logic [4:0] lol_cause;
  logic [7:0] lol_count, s_band;
  logic [6:0] s_fine;
  logic [3:0] steps;
  logic [15:0] div_count;
  logic signed [15:0] window_error;

  always #10 refck = ~refck;

  real ppm = 0.0;
  real t_div = 1.0;
  int  n_div = 0;
  // DIV: period 20 ns * (1 - ppm), wandering by +-0.4 ns
  always begin
    #(t_div) div = 1'b1;
    #3 div = 1'b0;
    n_div++;
    t_div = 20.0 * (1.0 - ppm * 1e-6) - 3.0 + 0.4 * $sin(n_div * 0.37) - 0.4 * $sin((n_div - 1) * 0.37);
  end

  freq_search u_counter (
    .clk(refck), .rst_n, .div, .start(1'b0), .abort(1'b0), .fine_park(7'd16), .fcw_int(5'd14),
    .busy, .fine_phase, .done, .band(s_band), .fine(s_fine), .sync, .mod_extra, .steps, .div_count
  );

  lock_detect u_lock (
    .clk(refck), .rst_n, .arm, .div_count, .saturated, .code_in, .timeout, .band, .fine,
    .lol, .lol_cause, .lol_count, .locked, .window_error
  );

  int failures = 0, lols = 0, all_lols = 0;
  always @(negedge refck) #1 if (lol) begin lols++; all_lols++; end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      $display("FAIL %s (lols %0d, cause %b, locked %b, window error %0d)", what, lols, lol_cause, locked, window_error);
      failures++;
    end else
      $display("ok   %s (lols %0d, window error %0d)", what, lols, window_error);
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(negedge refck);
    #2;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #34 rst_n = 1'b1;
    wait_cycles(10);

    arm = 1'b1;
    wait_cycles(8192 + 4);
    check(lols == 0 && locked, "good lock: locked after one window");
    wait_cycles(4 * 8192);
    check(lols == 0 && locked, "good lock: five windows, no lol");

    ppm = 100.0;
    wait_cycles(5 * 8192);
    check(lols == 0, "100 ppm: no lol");

    ppm = 300.0;
    wait_cycles(2 * 8192 + 4);
    check(lols >= 1 && lol_cause == 5'b00010 && !locked, "300 ppm: lol by count");
    ppm = 0.0;
    wait_cycles(8192 * 2 + 4);
    lols = 0;

    saturated = 1'b1; wait_cycles(31); saturated = 1'b0; wait_cycles(4);
    check(lols == 0, "31 saturated codes: no lol");
    saturated = 1'b1; wait_cycles(32); saturated = 1'b0; wait_cycles(2);
    check(lols == 1 && lol_cause == 5'b00001, "32 saturated codes: lol by saturation");
    lols = 0;

    code_in = 1'b0; wait_cycles(31); code_in = 1'b1; wait_cycles(1);
    code_in = 1'b0; wait_cycles(31); code_in = 1'b1; wait_cycles(4);
    check(lols == 0, "31 cycles with no code entered, one code, 31 more: no lol");
    code_in = 1'b0; wait_cycles(32); code_in = 1'b1; wait_cycles(2);
    check(lols == 1 && lol_cause == 5'b01000, "32 cycles with no code entered: lol, cause no code");
    lols = 0;

    band = 8'd255; fine = 7'd63; wait_cycles(100);
    check(lols == 0, "band 255 at fine 63: no lol");
    fine = 7'd64; wait_cycles(33);
    check(lols == 1 && lol_cause == 5'b00100, "band 255 at fine 64 for 32 cycles: lol by rail");
    band = 8'd0; fine = 7'd0; wait_cycles(33);
    check(lols == 2 && lol_cause == 5'b00100, "band 0 at fine 0 for 32 cycles: lol by rail");
    band = 8'd128; fine = 7'd32;
    lols = 0;

    arm = 1'b0;
    ppm = 1000.0; saturated = 1'b1; band = 8'd255; fine = 7'd64;
    wait_cycles(3 * 8192);
    check(lols == 0 && !locked, "disarmed: no lol");
    check(lol_count == 8'(all_lols) && all_lols >= 5, "lol_count counts every event");
    @(posedge refck); timeout = 1'b1; @(posedge refck); timeout = 1'b0; wait_cycles(2);
    check(lols == 0 && lol_count == 8'(all_lols + 1) && lol_cause == 5'b10000,
          "ACQUIRE timeout while disarmed: counted, cause timeout, no lol pulse");

    if (failures == 0) $display("PASS lock_detect_tb");
    else $display("%0d failures", failures);
    $finish;
  end

endmodule
