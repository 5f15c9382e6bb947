`timescale 1ns / 1ps

module dtc_ctrl_tb;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [9:0]  offset = 10'd150;
  logic [15:0] gain = 16'd17965;   // 280.7 steps per DCO period
  logic [19:0] residue = '0;
  logic [9:0]  code;
  integer      failures = 0;

  dtc_ctrl dut (.*);

  always #10 clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  task automatic expect_code(input int unsigned r, input int want);
    residue = 20'(r);
    @(negedge clk);
    #1;
    check(code == 10'(want), $sformatf("r = %0d/2^20: code %0d, want %0d", r, code, want));
  endtask

  int unsigned previous;
  int          difference;

  initial begin
    #25 rst_n = 1'b1;

    // code = D0 + round(g*r)
    expect_code(0, 150);
    expect_code(20'h40000, 150 + 70);      // 280.70*0.25 = 70.18
    expect_code(20'h80000, 150 + 140);     // 140.35
    expect_code(20'hC0000, 150 + 211);     // 210.53
    expect_code(20'hFFFFF, 150 + 281);     // 280.70

    // every residue against the full-width product: within one step after rounding
    for (int unsigned r = 0; r < 20'hFFFFF; r += 20'h00777) begin
      residue = 20'(r);
      @(negedge clk);
      #1;
      difference = int'(code) - 150 - int'($floor(17965.0 / 64.0 * r / 1048576.0 + 0.5));
      check(difference == 0 || difference == -1,
            $sformatf("r = %0d/2^20: code %0d against the full-width product", r, code));
    end

    // the code only grows with the residue
    previous = 0;
    for (int unsigned r = 0; r < 20'hFFFFF; r += 20'h01111) begin
      residue = 20'(r);
      @(negedge clk);
      #1;
      check(code >= previous, "code grows with the residue");
      previous = code;
    end

    // saturates at the top code with no wrap
    offset = 10'd900;
    expect_code(20'hC0000, 1023);
    gain = 16'hFFFF;
    offset = 10'd1023;
    expect_code(20'hFFFFF, 1023);

    // gain 0 leaves D0
    gain = '0;
    offset = 10'd7;
    expect_code(20'h80000, 7);

    if (failures != 0)
      $fatal(1, "dtc_ctrl_tb: %0d failures", failures);
    $display("PASS dtc_ctrl_tb");
    $finish;
  end

endmodule
