`timescale 1ns / 1ps

// Reset test of norsha_logic: with every input at a known level and no DIV edge, reset is held
// for three REF cycles and released; every output bit (the register read port at each address
// included) is checked for X or Z at the end of the reset and again four REF cycles after its
// release. Prints one line an unknown bit and `reset_unknown_bits = N`, N the number of output
// bits unknown at either check, and its PASS line when N is 0.
module reset_tb;

  logic        refck = 1'b0, rst_n, div = 1'b0, reg_we = 1'b0;
  logic [17:0] tdc_raw = '0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic        dco_en, mmd_sync, tdc_zero, tdc_clear;
  logic [7:0]  band;
  logic [63:0] fine_t;
  logic [2:0]  mmd_mod;
  logic [9:0]  dtc_code;

  always #10 refck = ~refck;

  norsha_logic #(.RAW_W(18)) u_logic (
    .refck, .rst_n, .tdc_raw, .div, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .dco_en, .band, .fine_t, .mmd_mod, .mmd_sync, .dtc_code, .tdc_zero, .tdc_clear
  );

  // outputs as one vector, with the read data of all 32 addresses
  localparam int PINS = 1 + 8 + 64 + 3 + 1 + 10 + 1 + 1;
  logic [PINS-1:0]   pins;
  logic [16*32-1:0]  reads;
  logic [PINS-1:0]   pins_bad = '0;
  logic [16*32-1:0]  reads_bad = '0;

  assign pins = {dco_en, band, fine_t, mmd_mod, mmd_sync, dtc_code, tdc_zero, tdc_clear};

  task automatic sample();
    for (int a = 0; a < 32; a++) begin
      reg_addr = 5'(a);
      #0.1;
      reads[16*a +: 16] = reg_rdata;
    end
    reg_addr = '0;
    for (int i = 0; i < PINS; i++)
      if ($isunknown(pins[i])) pins_bad[i] = 1'b1;
    for (int i = 0; i < 16 * 32; i++)
      if ($isunknown(reads[i])) reads_bad[i] = 1'b1;
  endtask

  function automatic string pin_name(input int i);
    // pins vector, LSB first: tdc_clear, tdc_zero, dtc_code[9:0], mmd_sync, mmd_mod[2:0],
    // fine_t[63:0], band[7:0], dco_en
    if (i == 0) return "tdc_clear";
    if (i == 1) return "tdc_zero";
    if (i < 12) return $sformatf("dtc_code[%0d]", i - 2);
    if (i == 12) return "mmd_sync";
    if (i < 16) return $sformatf("mmd_mod[%0d]", i - 13);
    if (i < 80) return $sformatf("fine_t[%0d]", i - 16);
    if (i < 88) return $sformatf("band[%0d]", i - 80);
    return "dco_en";
  endfunction

  int unknown = 0;

  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    repeat (3) @(posedge refck);
    #5 sample();
    rst_n = 1'b1;
    repeat (4) @(posedge refck);
    #5 sample();
    for (int i = 0; i < PINS; i++)
      if (pins_bad[i]) begin
        $display("unknown after reset: %s", pin_name(i));
        unknown++;
      end
    for (int i = 0; i < 16 * 32; i++)
      if (reads_bad[i]) begin
        $display("unknown after reset: reg_rdata[%0d] at address 0x%02h", i % 16, i / 16);
        unknown++;
      end
    $display("reset_unknown_bits = %0d", unknown);
    if (unknown == 0) $display("PASS reset_tb");
    $finish;
  end

endmodule
