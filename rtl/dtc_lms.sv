`timescale 1ns / 1ps

// DTC gain calibration by sign-exact LMS: g <- g - mu*e*(r - rbar), with e the TDC code of a DIV
// edge (positive when DIVD is late), r the MASH residue that edge carried and rbar a running mean
// of r over 2^10 cycles (first-order, time constant 2^10 cycles), so a steady phase error or a
// drift in e moves g not at all on average. g is preset on every FCW write (preset pulse) and
// frozen while enable is low, while alpha = 0, while the running variance of r is below 2^-8
// (a word so near an integer that r carries no information within 2^10 cycles), for the first
// 2^10 cycles after a preset (the mean and variance settling), and for invalid codes. If g
// reaches a rail (G_MIN or G_MAX DTC steps) while LMS runs, cal_fail is set, g goes back to the
// value LMS started this run from (the last good g) and LMS stops until the next preset.
//
// Ports (all at REF fall):
//   preset, g_preset  load g (Q10.6, DTC steps per DCO period) and restart; clears cal_fail
//   enable            LMS allowed (cal on, loop in TRACK)
//   alpha_zero        the word in use has alpha = 0
//   mu_shift          mu = 2^-mu_shift, in DTC steps per TDC code per unit residue
//   error, error_valid the code of the edge that carried residue (same fall)
//   residue           r of that edge, unsigned fraction of FRAC_W bits
//   g                 gain in use, Q10.6, to the DTC code path
//   running           LMS updated g at this fall
//   cal_fail          g railed while LMS ran
module dtc_lms #(
  parameter int ERROR_W = 12,
  parameter int FRAC_W = 20,
  parameter int AVG_LOG2 = 10,
  parameter int G_MIN = 16,      // DTC steps
  parameter int G_MAX = 1023     // DTC steps
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      preset,
  input  logic [15:0]               g_preset,
  input  logic                      enable,
  input  logic                      alpha_zero,
  input  logic [3:0]                mu_shift,
  input  logic signed [ERROR_W-1:0] error,
  input  logic                      error_valid,
  input  logic [FRAC_W-1:0]         residue,
  output logic [15:0]               g,
  output logic                      running,
  output logic                      cal_fail
);

  // g is held with GF fraction bits; its top bits are Q10.6
  localparam int GF = 22;
  localparam int G_W = 10 + GF + 2;          // sign and headroom
  localparam int D_W = FRAC_W + 2;           // r - rbar, signed, FRAC_W fraction bits
  localparam int DP_F = 12;                  // fraction bits of r - rbar in the update
  localparam int P_W = ERROR_W + DP_F + 2;   // e * (r - rbar)
  localparam int VAR_F = 16;                 // fraction bits of the variance (r - rbar to 8)
  localparam int VAR_W = VAR_F + AVG_LOG2 + 1;
  localparam logic [VAR_F-1:0] VAR_SMALL = VAR_F'(1) << (VAR_F - 8);

  localparam logic signed [G_W-1:0] G_LOW  = G_W'(G_MIN) <<< GF;
  localparam logic signed [G_W-1:0] G_HIGH = G_W'(G_MAX) <<< GF;

  logic signed [G_W-1:0]        g_acc, g_good, g_next, step;
  logic [FRAC_W+AVG_LOG2-1:0]   mean_acc;
  logic [FRAC_W-1:0]            rbar;
  logic signed [D_W-1:0]        d;
  logic signed [DP_F+1:0]       d_p;
  logic signed [8:0]            d_v;
  logic signed [P_W-1:0]        product;
  logic [VAR_F-1:0]             d2;
  logic [VAR_W-1:0]             var_acc;
  logic [VAR_F-1:0]             variance;
  logic [AVG_LOG2:0]            warm;
  logic                         stopped, learn;

  assign rbar      = mean_acc[FRAC_W+AVG_LOG2-1:AVG_LOG2];
  assign d         = D_W'({2'b00, residue}) - D_W'({2'b00, rbar});
  // arithmetic only as wide as it needs: r - rbar to 12 bits for the update, to 8 for the variance
  assign d_p       = (DP_F + 2)'(d >>> (FRAC_W - DP_F));
  assign d_v       = 9'(d >>> (FRAC_W - 8));
  assign product   = P_W'(error) * P_W'(d_p);
  assign d2        = VAR_F'($unsigned(VAR_F'(d_v) * VAR_F'(d_v)));
  assign variance  = VAR_F'(var_acc >> AVG_LOG2);

  // mu*e*(r - rbar) in units of 2^-GF DTC steps
  assign step   = (G_W'(product) <<< (GF - DP_F)) >>> mu_shift;
  assign g_next = g_acc - step;

  assign learn = enable && !alpha_zero && !stopped && error_valid && warm[AVG_LOG2]
                 && (variance >= VAR_SMALL);

  assign g = 16'(g_acc >>> (GF - 6));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_acc    <= '0;
      g_good   <= '0;
      mean_acc <= '0;
      var_acc  <= '0;
      warm     <= '0;
      stopped  <= 1'b0;
      running  <= 1'b0;
      cal_fail <= 1'b0;
    end else if (preset) begin
      g_acc    <= G_W'(g_preset) <<< (GF - 6);
      g_good   <= G_W'(g_preset) <<< (GF - 6);
      // the mean starts at the first residue, the variance at zero
      mean_acc <= (FRAC_W + AVG_LOG2)'(residue) << AVG_LOG2;
      var_acc  <= '0;
      warm     <= '0;
      stopped  <= 1'b0;
      running  <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      mean_acc <= mean_acc + (FRAC_W + AVG_LOG2)'(residue) - (FRAC_W + AVG_LOG2)'(rbar);
      var_acc  <= var_acc + VAR_W'(d2) - VAR_W'(variance);
      if (!warm[AVG_LOG2])
        warm <= warm + 1'b1;
      running <= learn;
      // a run starts from the g in use: that is the last good g if this run fails
      if (!running && learn)
        g_good <= g_acc;
      if (learn) begin
        if (g_next <= G_LOW || g_next >= G_HIGH) begin
          g_acc    <= running ? g_good : g_acc;
          stopped  <= 1'b1;
          cal_fail <= 1'b1;
          running  <= 1'b0;
        end else
          g_acc <= g_next;
      end
    end
  end

endmodule
