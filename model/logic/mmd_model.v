`timescale 1ps / 1fs

// Behavioural multi-modulus divider for the logic benches. It counts rising edges of the DCO
// clock; DIV rises D_DIV_PS after the edge that completes the modulus, and falls two DCO edges
// later. The modulus (12 + mod) is registered at each DIV rising edge, for the cycle that
// follows, as the MMD block does. While sync is high the divider is held at the start of a
// cycle with the modulus on the mod pins, so the first DIV edge after release comes on the
// M-th DCO rising edge after the release.
module mmd_model #(
  parameter real D_DIV_PS = 150.0
) (
  input  wire       dco,
  input  wire [2:0] mod,
  input  wire       sync,
  output reg        div
);

  integer modulus, count, high_left;

  initial begin
    div = 1'b0;
    modulus = 12;
    count = 0;
    high_left = 0;
  end

  always @(posedge sync) begin
    count = 0;
    high_left = 0;
    div <= #(D_DIV_PS) 1'b0;
  end

  always @(posedge dco) begin
    if (sync) begin
      modulus = 12 + mod;
      count = 0;
    end else begin
      count = count + 1;
      if (high_left > 0) begin
        high_left = high_left - 1;
        if (high_left == 0)
          div <= #(D_DIV_PS) 1'b0;
      end
      if (count == modulus) begin
        count = 0;
        modulus = 12 + mod;
        high_left = 2;
        div <= #(D_DIV_PS) 1'b1;
      end
    end
  end

endmodule
