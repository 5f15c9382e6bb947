`timescale 1ps / 1fs

// Behavioural DTC: both edges of the input pass with a delay of D0 + code*step, the code
// taken at the input edge.
module dtc_behav #(
  parameter real OFFSET_PS = 250.0,
  parameter real STEP_PS = 5.0
) (
  input  wire       in,
  input  wire [9:0] code,
  output reg        out
);

  real delay;

  initial out = 1'b0;

  always @(posedge in) begin
    delay = OFFSET_PS + code * STEP_PS;
    out <= #(delay) 1'b1;
  end

  always @(negedge in) begin
    delay = OFFSET_PS + code * STEP_PS;
    out <= #(delay) 1'b0;
  end

endmodule
