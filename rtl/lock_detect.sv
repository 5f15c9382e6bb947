`timescale 1ns / 1ps

// Lock and loss-of-lock detection. While armed (TRACK and LOCK), it raises lol for one cycle
// when any of four things happens: the TDC reads saturated for SAT_CYCLES cycles running; no code
// enters the filter for SAT_CYCLES cycles running (held by the guard, dropped after a clear, or
// saturated: each saturated code brings a clear, a dropped conversion and a held probe, which
// broke the run of saturated codes, so a word change of a step in N left the loop in LOCK until
// the count window ended, about 150 us; logic bench, model); over
// its own fixed window of 2^WIN_LOG2 REF cycles the DIV count, captured at REF fall (away from
// the DIV edges of a loop in lock), is off the window length by more than 200 ppm (at 2^13
// cycles, by 2 edges or more: a loop in lock counts exactly one edge a cycle); or the band is at
// a rail with the fine code saturated the same way for SAT_CYCLES cycles. locked rises at the end
// of the first whole window that counted exactly and saw no saturated code, and falls with lol
// or when disarmed. The window restarts when armed rises and after each lol. An ACQUIRE timeout
// (the sequencer's, while disarmed) counts as a loss of lock in lol_count and lol_cause, with no
// lol pulse: the sequencer has gone back to BAND by itself.
//
// Ports (all at REF fall):
//   arm          detection enabled (the sequencer's TRACK and LOCK)
//   div_count    DIV rising edges, binary, as captured at the previous REF fall (freq_search)
//   saturated    the TDC code of this fall is saturated (timeout, early or out of range)
//   code_in      the code of this fall entered the filter
//   timeout      ACQUIRE's timeout at this fall
//   band, fine   codes in use
//   lol          one-cycle pulse: loss of lock (the sequencer goes back to BAND)
//   lol_cause    cause of the last loss: bit 0 saturated, 1 count, 2 band rail, 3 no code
//                entered, 4 ACQUIRE timeout
//   lol_count    lol events since reset, saturating
//   locked       a whole clean window seen since arming
//   window_error last window's count less its length (signed, saturating)
module lock_detect #(
  parameter int WIN_LOG2 = 13,
  parameter int COUNT_W = 16,
  parameter int SAT_CYCLES = 32,
  parameter int FINE_MAX = 64,
  parameter int BAND_MAX = 255
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               arm,
  input  logic [COUNT_W-1:0] div_count,
  input  logic               saturated,
  input  logic               code_in,
  input  logic               timeout,
  input  logic [7:0]         band,
  input  logic [6:0]         fine,
  output logic               lol,
  output logic [4:0]         lol_cause,
  output logic [7:0]         lol_count,
  output logic               locked,
  output logic signed [15:0] window_error
);

  localparam int WINDOW = 1 << WIN_LOG2;
  // 200 ppm of the window, in edges: off by more than this is lol
  localparam int TOLERANCE = (WINDOW * 200) / 1000000;

  logic [WIN_LOG2:0]  timer;
  logic [COUNT_W-1:0] base, edges;
  logic signed [COUNT_W:0] off;
  logic [5:0]         sat_run, rail_run, none_run;
  logic               sat_seen, at_rail, started;
  logic               sat_lol, count_lol, rail_lol, none_lol;

  assign edges = div_count - base;
  assign off   = $signed({1'b0, edges}) - (COUNT_W + 1)'(WINDOW);
  assign at_rail = (band == 8'(BAND_MAX) && fine == 7'(FINE_MAX)) || (band == 8'd0 && fine == 7'd0);

  assign sat_lol   = saturated && sat_run == 6'(SAT_CYCLES - 1);
  assign rail_lol  = at_rail && rail_run == 6'(SAT_CYCLES - 1);
  assign none_lol  = !code_in && none_run == 6'(SAT_CYCLES - 1);
  assign count_lol = started && timer == (WIN_LOG2 + 1)'(WINDOW)
                     && (off > (COUNT_W + 1)'(TOLERANCE) || off < -(COUNT_W + 1)'(TOLERANCE));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer        <= '0;
      base         <= '0;
      sat_run      <= '0;
      rail_run     <= '0;
      none_run     <= '0;
      sat_seen     <= 1'b0;
      started      <= 1'b0;
      lol          <= 1'b0;
      lol_cause    <= '0;
      lol_count    <= '0;
      locked       <= 1'b0;
      window_error <= '0;
    end else begin
      lol <= 1'b0;
      if (!arm) begin
        started  <= 1'b0;
        locked   <= 1'b0;
        sat_run  <= '0;
        rail_run <= '0;
        none_run <= '0;
        if (timeout) begin
          lol_cause <= 5'b10000;
          if (lol_count != 8'hff)
            lol_count <= lol_count + 1'b1;
        end
      end else if (sat_lol || rail_lol || count_lol || none_lol) begin
        lol       <= 1'b1;
        lol_cause <= {1'b0, none_lol, rail_lol, count_lol, sat_lol};
        if (lol_count != 8'hff)
          lol_count <= lol_count + 1'b1;
        locked    <= 1'b0;
        started   <= 1'b0;
        sat_run   <= '0;
        rail_run  <= '0;
        none_run  <= '0;
        if (count_lol)
          window_error <= (off > 17'sd32767) ? 16'sd32767 : (off < -17'sd32767) ? -16'sd32767 : 16'(off);
      end else begin
        sat_run  <= saturated ? sat_run + 1'b1 : '0;
        rail_run <= at_rail ? rail_run + 1'b1 : '0;
        none_run <= code_in ? '0 : none_run + 1'b1;
        if (!started || timer == (WIN_LOG2 + 1)'(WINDOW)) begin
          // window starts: div_count read at this fall is the count at the fall before
          if (started) begin
            window_error <= 16'(off);
            locked       <= (off == 0) && !sat_seen;
          end
          started  <= 1'b1;
          base     <= div_count;
          timer    <= (WIN_LOG2 + 1)'(1);
          sat_seen <= saturated;
        end else begin
          timer <= timer + 1'b1;
          if (saturated)
            sat_seen <= 1'b1;
        end
      end
    end
  end

endmodule
