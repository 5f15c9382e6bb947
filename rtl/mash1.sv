`timescale 1ns / 1ps

// First-order MASH with the two-deep residue pipeline of the loop. At REF fall n the
// accumulator steps to r(n+2): its carry sets the modulus N + c(n+2), which the MMD registers
// at DIV edge n+1, while the residue sampled before the step, r(n+1), goes to the DTC path for
// edge n+1. residue_lag keeps r(n+1) after the step for the gain calibration, whose code for
// edge n+1 arrives one fall later. While restart is high the pipeline is parked so that the
// MMD sync release acts as an edge with r = 0.
module mash1 #(
  parameter int FRAC_W = 20
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              restart,
  input  logic [4:0]        fcw_int,
  input  logic [FRAC_W-1:0] fcw_frac,
  output logic [4:0]        modulus,
  output logic [FRAC_W-1:0] residue_dtc,
  output logic [FRAC_W-1:0] residue_lead,
  output logic [FRAC_W-1:0] residue_lag,
  output logic [FRAC_W-1:0] residue_lag2
);

  logic [FRAC_W:0] sum;

  assign sum = {1'b0, residue_lead} + {1'b0, fcw_frac};

  // residue that the DTC code launched at this fall must cancel
  assign residue_dtc = restart ? '0 : residue_lead;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue_lead <= '0;
      residue_lag  <= '0;
      residue_lag2 <= '0;
      modulus      <= 5'd16;
    end else if (restart) begin
      residue_lead <= fcw_frac;
      residue_lag  <= '0;
      residue_lag2 <= '0;
      modulus      <= fcw_int;
    end else begin
      residue_lead <= sum[FRAC_W-1:0];
      residue_lag  <= residue_lead;
      residue_lag2 <= residue_lag;
      modulus      <= fcw_int + {4'd0, sum[FRAC_W]};
    end
  end

endmodule
