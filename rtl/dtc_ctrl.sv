`timescale 1ns / 1ps

// DTC code path: code = D0 + g*r, launched at REF fall for the next DIV edge. g is in DTC steps
// per DCO period with 6 fraction bits, r the MASH residue in [0, 1). r is taken to R_BITS bits:
// with g under 1024 steps the product is then within g / 2^R_BITS = 1/4 step of the full-width
// one, before rounding.
module dtc_ctrl #(
  parameter int FRAC_W = 20,
  parameter int CODE_W = 10,
  parameter int GAIN_W = 16,
  parameter int GAIN_FRAC = 6,
  parameter int R_BITS = 12
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [CODE_W-1:0] offset,
  input  logic [GAIN_W-1:0] gain,
  input  logic [FRAC_W-1:0] residue,
  output logic [CODE_W-1:0] code
);

  localparam int PROD_W = GAIN_W + R_BITS;        // 16 x 12 bits
  localparam int SHIFT = GAIN_FRAC + R_BITS;
  localparam int RAMP_W = PROD_W - SHIFT + 1;
  localparam logic [CODE_W-1:0] CODE_MAX = '1;

  logic [R_BITS-1:0] r_used;
  logic [PROD_W-1:0] product;
  logic [PROD_W:0]   rounded;
  logic [RAMP_W-1:0] ramp;
  logic [RAMP_W:0]   total;

  assign r_used  = residue[FRAC_W-1 -: R_BITS];
  assign product = gain * r_used;
  assign rounded = {1'b0, product} + ((PROD_W + 1)'(1) << (SHIFT - 1));
  assign ramp    = rounded[PROD_W:SHIFT];
  assign total   = (RAMP_W + 1)'(offset) + (RAMP_W + 1)'(ramp);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= '0;
    else if (total > (RAMP_W + 1)'(CODE_MAX))
      code <= '1;
    else
      code <= total[CODE_W-1:0];
  end

endmodule
