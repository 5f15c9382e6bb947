`timescale 1ns / 1ps

module mash1_tb;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic        restart = 1'b1;
  logic [4:0]  fcw_int = 5'd14;
  logic [19:0] fcw_frac = 20'h40000;
  logic [4:0]  modulus;
  logic [19:0] residue_dtc, residue_lead, residue_lag, residue_lag2;
  integer      failures = 0;

  mash1 dut (.*);

  always #10 clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // reference accumulator, stepped at the same falls
  longint unsigned model_lead, model_lag, model_carry;

  task automatic run_word(input int n, input int unsigned alpha, input int cycles,
                          output int moduli_sum, output int carries);
    logic [19:0] lead_before, lag_before, lag_expected;
    fcw_int = 5'(n);
    fcw_frac = 20'(alpha);
    restart = 1'b1;
    @(negedge clk);
    @(negedge clk);
    #1;
    check(residue_lead == 20'(alpha) && residue_lag == 0 && modulus == 5'(n),
          "restart parks r(n+1) = alpha, r(n) = 0 and modulus N");
    check(residue_dtc == 0, "restart gives the DTC a zero residue");
    restart = 1'b0;
    model_lead = alpha;
    moduli_sum = 0;
    carries = 0;
    repeat (cycles) begin
      lead_before = residue_lead;
      lag_before = residue_lag;
      #1;
      check(residue_dtc == lead_before, "DTC residue is the lead residue before the step");
      @(negedge clk);
      #1;
      model_carry = (model_lead + alpha) >> 20;
      model_lag = model_lead;
      model_lead = (model_lead + alpha) & 20'hFFFFF;
      check(residue_lead == 20'(model_lead), "lead residue steps by alpha");
      check(residue_lag == lead_before, "lag residue keeps the previous lead, two deep");
      check(residue_lag2 == lag_before, "second lag keeps the previous lag, three deep");
      check(modulus == 5'(n + model_carry), "carry of this step sets the modulus");
      moduli_sum += modulus;
      carries += int'(model_carry);
    end
  endtask

  int sum, carries;

  initial begin
    #25 rst_n = 1'b1;

    // FCW 14.25: one carry every fourth step
    run_word(14, 20'h40000, 400, sum, carries);
    check(sum == 400 * 14 + 100, $sformatf("14.25 over 400 cycles: moduli sum %0d", sum));
    check(carries == 100, $sformatf("14.25: %0d carries", carries));

    // FCW 12 + 1/64
    run_word(12, 20'h04000, 640, sum, carries);
    check(carries == 10, $sformatf("12 + 1/64: %0d carries in 640", carries));

    // FCW 15.9 rounds to 943718/2^20
    run_word(15, 943718, 1000, sum, carries);
    check(carries == 900 || carries == 899, $sformatf("15.9: %0d carries in 1000", carries));

    // FCW 16.0 is N = 16 with no carry
    run_word(16, 0, 100, sum, carries);
    check(sum == 1600 && carries == 0, "16.0 gives modulus 16 every cycle");

    if (failures != 0)
      $fatal(1, "mash1_tb: %0d failures", failures);
    $display("PASS mash1_tb");
    $finish;
  end

endmodule
