`timescale 1ns / 1ps

// FCW shadow: the loop runs at 15.9 and the word is moved to 16.0 by writes many cycles
// apart; no modulus may come from a half-written word.
module regs_fcw_tb;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [4:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        run, open_loop, hold, trim_request;
  logic [4:0]  fcw_int;
  logic [19:0] fcw_frac;
  logic [15:0] dtc_gain, kp, ki;
  logic [9:0]  dtc_offset;
  logic [7:0]  band_preset;
  logic [6:0]  fine_preset;
  logic [31:0] tdc_weights;
  logic [4:0]  modulus;
  logic [19:0] residue_dtc, residue_lead, residue_lag;
  logic        refused;
  integer      failures = 0;

  regs u_regs (
    .clk, .rst_n, .addr, .wdata, .we, .rdata,
    .run, .open_loop, .hold, .trim_request, .fcw_int, .fcw_frac, .dtc_gain, .dtc_offset,
    .kp, .ki, .band_preset, .fine_preset, .tdc_weights,
    .refused, .status_state(4'd7), .status_band(band_preset), .status_fine(7'd32), .status_gain(dtc_gain)
  );

  mash1 u_mash (
    .clk, .rst_n, .restart(1'b0), .fcw_int, .fcw_frac,
    .modulus, .residue_dtc, .residue_lead, .residue_lag
  );

  always #10 clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  task automatic write(input logic [4:0] a, input logic [15:0] d);
    @(posedge clk);
    addr <= a;
    wdata <= d;
    we <= 1'b1;
    @(posedge clk);
    we <= 1'b0;
  endtask

  // 15.9 = 15 + 943718/2^20; alpha = 0xE6666
  localparam logic [15:0] LO_15_9 = 16'h6666;
  localparam logic [15:0] HI_15_9 = 16'h00FE;
  localparam logic [15:0] HI_16_0 = 16'h0100;

  int sum, count, carries_15;

  task automatic watch(input int cycles, input int want_int, input int unsigned want_frac,
                       input string phase);
    repeat (cycles) begin
      @(negedge clk);
      #1;
      check(fcw_int == 5'(want_int) && fcw_frac == 20'(want_frac),
            $sformatf("%s: word %0d + %0h in use", phase, fcw_int, fcw_frac));
      check(modulus == 5'(want_int) || (want_frac != 0 && modulus == 5'(want_int + 1)),
            $sformatf("%s: modulus %0d", phase, modulus));
      sum += modulus;
      count++;
    end
  endtask

  initial begin
    #25 rst_n = 1'b1;

    // gain shadow alone changes nothing in use
    write(5'h03, 16'd17965);
    repeat (2) @(negedge clk);
    check(dtc_gain == 0, "gain shadow is not in use before the word is written");

    // 15.9 in use
    write(5'h01, LO_15_9);
    write(5'h02, HI_15_9);
    @(negedge clk);
    #1;
    check(fcw_int == 15 && fcw_frac == 20'hE6666, "15.9 taken at the FCW_HI write");
    check(dtc_gain == 16'd17965, "gain preset taken with the word");

    sum = 0;
    count = 0;
    watch(100, 15, 20'hE6666, "locked at 15.9");
    carries_15 = sum - 15 * count;
    check(carries_15 >= 89 && carries_15 <= 91, $sformatf("15.9: %0d carries in 100", carries_15));

    // spaced writes toward 16.0: low half first, then a long wait
    write(5'h03, 16'd17500);
    watch(20, 15, 20'hE6666, "after the gain shadow write");
    write(5'h01, 16'h0000);
    watch(40, 15, 20'hE6666, "after the FCW_LO write");
    check(dtc_gain == 16'd17965, "gain in use holds until the word is complete");

    write(5'h02, HI_16_0);
    @(negedge clk);
    #1;
    check(fcw_int == 16 && fcw_frac == 0, "16.0 taken at the FCW_HI write");
    check(dtc_gain == 16'd17500, "new gain preset taken with the word");
    // the modulus launched at the commit fall was computed from 15.9; from then on 16
    @(negedge clk);
    sum = 0;
    count = 0;
    watch(100, 16, 0, "locked at 16.0");
    check(sum == 1600, "16.0: modulus 16 every cycle");

    // words above 16.0 and below 12.0 are refused: the word in use stays, the flag rises
    write(5'h01, 16'h1234);
    write(5'h02, 16'h0115);
    @(negedge clk);
    #1;
    check(fcw_int == 16 && fcw_frac == 0 && refused, "17.x is refused, 16.0 kept");
    write(5'h02, 16'h0100);
    @(negedge clk);
    #1;
    check(fcw_int == 16 && fcw_frac == 0 && refused, "16 + 0x01234 / 2^20 is refused");
    write(5'h02, 16'h00A5);
    @(negedge clk);
    #1;
    check(fcw_int == 16 && fcw_frac == 0 && refused, "10.x is refused");
    write(5'h02, 16'h00C5);
    @(negedge clk);
    #1;
    check(fcw_int == 12 && fcw_frac == 20'h51234 && !refused, "12.x is taken, the flag drops");
    write(5'h08, 16'd65);
    @(negedge clk);
    #1;
    check(fine_preset == 7'd32 && refused, "fine preset 65 is refused");
    write(5'h08, 16'd64);
    @(negedge clk);
    #1;
    check(fine_preset == 7'd64 && !refused, "fine preset 64 is taken");

    // read-back
    addr = 5'h05;
    #1;
    check(rdata == kp, "KP reads back");
    addr = 5'h12;
    #1;
    check(rdata == dtc_gain, "gain in use reads back");

    if (failures != 0)
      $fatal(1, "regs_fcw_tb: %0d failures", failures);
    $display("PASS regs_fcw_tb");
    $finish;
  end

endmodule
