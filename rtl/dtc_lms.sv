`timescale 1ns / 1ps

// DTC gain calibration by LMS on second differences: g <- g - mu*d2e*d2r, with e the TDC code of
// a DIV edge (positive when DIVD is late), r the MASH residue that edge carried, and d2x(n) =
// x(n) - 2x(n-1) + x(n-2). With g off by q codes a DCO period, e(n) = q*r(n) + (loop motion) +
// noise; the loop's motion is slow against the two-cycle loop delay, so d2e = q*d2r + noise, and
// d2r is +-1 at each carry and 0 on the residue's ramp. A steady phase error or a drift in e
// drops out of d2e. In place of g <- g - mu*e*(r - rbar), rbar a running mean of r over 2^10
// cycles: at a near-integer word (a residue period of 2^10 cycles, FCW 14 + 1/1050 in the logic
// bench) the type-II loop takes up the residue's slow ramp and most of each carry's step, so
// e*(r - rbar) kept of g's error only about alpha/wn^2 a cycle (1/230 of what it keeps at
// alpha = 1/4), while the fine code's limit cycle and the TDC's rounding put a few codes into e
// that r - rbar, of one sign for hundreds of cycles, summed: at mu = 2^-5 g walked 3.5 % low in
// 100000 cycles (2 ms) and on (logic bench, tt, model). A 2^12-cycle mean did the same, so the
// mean's window was not the cause. The second difference has no mean to follow and is 0 between
// carries, where it adds no noise.
//
// g is preset on every FCW write and by the gain search (preset pulse) and frozen while enable is
// low, while alpha = 0, and until three valid codes in a row have come. cal_fail is set, g goes
// back to the value LMS started this run from (the last good g) and LMS stops until the next
// preset, when g reaches a rail (G_MIN or G_MAX DTC steps) or leaves +-5 % of its preset (the
// searched g) while LMS runs.
//
// Ports (all at REF fall):
//   preset, g_preset  load g (Q10.6, DTC steps per DCO period) and restart; clears cal_fail
//   enable            LMS allowed (cal on, loop in TRACK)
//   alpha_zero        the word in use has alpha = 0
//   mu_shift          mu = 2^-mu_shift, in DTC steps per TDC code per unit of d2r
//   error, error_valid the code of the edge that carried residue (same fall)
//   residue           r of that edge, unsigned fraction of FRAC_W bits
//   g                 gain in use, Q10.6, to the DTC code path
//   running           LMS updated g at this fall
//   cal_fail          g railed or left +-5 % of its preset while LMS ran
module dtc_lms #(
  parameter int ERROR_W = 12,
  parameter int FRAC_W = 20,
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
  localparam int R_B = 12;                   // residue bits in the differences
  localparam int D2E_W = ERROR_W + 2;        // e - 2 e1 + e2
  localparam int D2R_W = R_B + 2;            // r - 2 r1 + r2, R_B fraction bits, |d2r| < 2
  localparam int P_W = D2E_W + D2R_W;

  localparam logic signed [G_W-1:0] G_LOW  = G_W'(G_MIN) <<< GF;
  localparam logic signed [G_W-1:0] G_HIGH = G_W'(G_MAX) <<< GF;

  logic signed [G_W-1:0]     g_acc, g_good, g_next, step, g_ref, g_band, g_lo, g_hi;
  logic signed [ERROR_W-1:0] e1, e2;
  logic [R_B-1:0]            r0, r1, r2;
  logic                      v1, v2;
  logic signed [D2E_W-1:0]   d2e;
  logic signed [D2R_W-1:0]   d2r;
  logic signed [P_W-1:0]     product;
  logic                      stopped, learn, out_of_band;

  assign r0      = residue[FRAC_W-1 -: R_B];
  assign d2e     = D2E_W'(error) - (D2E_W'(e1) <<< 1) + D2E_W'(e2);
  assign d2r     = $signed({2'b00, r0}) - $signed({1'b0, r1, 1'b0}) + $signed({2'b00, r2});
  assign product = P_W'(d2e) * P_W'(d2r);

  // mu*d2e*d2r in units of 2^-GF DTC steps (d2r has R_B fraction bits)
  assign step   = (G_W'(product) <<< (GF - R_B)) >>> mu_shift;
  assign g_next = g_acc - step;

  // +-5 % of the preset: g_ref/20 as g_ref * (1/16 - 1/64 + 1/256 - 1/1024), within 0.1 %
  assign g_band = (g_ref >>> 4) - (g_ref >>> 6) + (g_ref >>> 8) - (g_ref >>> 10);
  assign g_lo   = g_ref - g_band;
  assign g_hi   = g_ref + g_band;
  assign out_of_band = g_next < g_lo || g_next > g_hi;

  assign learn = enable && !alpha_zero && !stopped && error_valid && v1 && v2;

  assign g = 16'(g_acc >>> (GF - 6));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_acc    <= '0;
      g_good   <= '0;
      g_ref    <= '0;
      e1 <= '0; e2 <= '0; r1 <= '0; r2 <= '0; v1 <= 1'b0; v2 <= 1'b0;
      stopped  <= 1'b0;
      running  <= 1'b0;
      cal_fail <= 1'b0;
    end else if (preset) begin
      g_acc    <= G_W'(g_preset) <<< (GF - 6);
      g_good   <= G_W'(g_preset) <<< (GF - 6);
      g_ref    <= G_W'(g_preset) <<< (GF - 6);
      v1 <= 1'b0; v2 <= 1'b0;
      stopped  <= 1'b0;
      running  <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      e1 <= error; e2 <= e1;
      r1 <= r0;    r2 <= r1;
      v1 <= error_valid; v2 <= v1;
      running <= learn;
      // a run starts from the g in use: that is the last good g if this run fails
      if (!running && learn)
        g_good <= g_acc;
      if (learn) begin
        if (g_next <= G_LOW || g_next >= G_HIGH || out_of_band) begin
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
