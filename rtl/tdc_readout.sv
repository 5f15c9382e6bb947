`timescale 1ns / 1ps

// NORSHA TDC readout, acting on the falling edge of REFCK (10 ns after START).
// raw, MSB first: early, caught, slow count[4:0], fast count[4:0], slow taps[2:0], fast taps[2:0]
//   (counts: ring periods, ticking as node 0 falls; taps: inverted ring nodes).
// weights[31:16]: codes per lap (one ring period), unsigned, 8 fraction bits.
// weights[15:0]:  offset added to the first code after a clear, signed, 8 fraction bits.
// code = slow stages + laps * codes per lap - trim, rounded with the rounding residue carried to
// the next code (so sums keep the fraction), saturated at +-(2^(CODE_W-1) - 1). A timeout (no
// catch-up by this edge) reads +max, an early conversion (STOP before START) -max; both clear
// the rings. trim_req: clear, then tdc_zero for 18 conversions; the mean of the last 16 is the
// trim, 8 fraction bits. tdc_clear is high in the low half of REFCK after a request.
module tdc_readout #(
  parameter int RAW_W = 18,
  parameter int WEIGHTS_W = 32,
  parameter int CODE_W = 11
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic [RAW_W-1:0]         raw,
  input  logic [WEIGHTS_W-1:0]     weights,
  input  logic                     trim_req,
  input  logic                     trim_load,
  input  logic [15:0]              trim_value,
  output logic [15:0]              trim_now,
  output logic                     tdc_zero,
  output logic                     tdc_clear,
  output logic signed [CODE_W-1:0] code,
  output logic                     code_valid,
  output logic                     saturated,
  output logic                     unshaped,
  output logic                     trim_busy
);

  localparam int STAGES = 3;
  localparam int COUNT_BITS = 5;
  localparam int LAP = 2 * STAGES;
  localparam int WRAP = LAP << COUNT_BITS;
  localparam int FRAC = 8;
  localparam int CLEARED = STAGES - 1;  // count 0, taps of nodes 0,1,0
  localparam int CODE_MAX = (1 << (CODE_W - 1)) - 1;

  initial begin
    if (RAW_W != 2 + 2 * COUNT_BITS + 2 * STAGES) $fatal(1, "tdc_readout: RAW_W must be 18");
    if (WEIGHTS_W != 32) $fatal(1, "tdc_readout: WEIGHTS_W must be 32");
  end

  function automatic int position(input logic [STAGES-1:0] taps);
    int ones;
    logic toggled;
    ones = 0;
    for (int k = 0; k < STAGES; k++) begin
      toggled = ~taps[k] ^ k[0];  // 1 bit wide before it is counted
      ones += int'(toggled);
    end
    return taps[0] ? (LAP - ones) % LAP : ones;
  endfunction

  function automatic int ring_count(input logic [COUNT_BITS-1:0] count,
                                    input logic [STAGES-1:0] taps);
    return (LAP * int'(count) + (position(taps) - STAGES - 1 + LAP) % LAP) % WRAP;
  endfunction

  logic       early, caught;
  int         slow, fast;
  assign early  = raw[RAW_W-1];
  assign caught = raw[RAW_W-2];
  assign slow = ring_count(raw[RAW_W-3 -: COUNT_BITS], raw[2*STAGES-1 -: STAGES]);
  assign fast = ring_count(raw[RAW_W-3-COUNT_BITS -: COUNT_BITS], raw[STAGES-1:0]);

  int   prev_slow, prev_fast;
  logic after_clear, need_clear, clear_q, zero_q;
  int   residue, trim, trim_sum;
  logic [4:0] trim_count;

  // this conversion
  int   slow_steps, fast_steps, laps, fixed, value, rounded, code_next;
  logic timeout, have_fixed, sat, clear, valid;

  always_comb begin
    timeout    = early || !caught;
    slow_steps = (slow - prev_slow + WRAP) % WRAP;
    fast_steps = (fast - prev_fast + WRAP) % WRAP;
    laps       = (slow_steps - fast_steps + STAGES + WRAP) / LAP - WRAP / LAP;
    fixed      = (slow_steps <<< FRAC) + laps * int'({16'd0, weights[31:16]})
                 + (after_clear ? int'(signed'(weights[15:0])) : 0);
    have_fixed = !need_clear && !timeout;
    value      = fixed - trim + residue;
    rounded    = (value + (1 <<< (FRAC - 1))) >>> FRAC;
    sat        = !need_clear && (timeout || rounded > CODE_MAX || rounded < -CODE_MAX);
    if (timeout) code_next = early ? -CODE_MAX : CODE_MAX;
    else if (rounded > CODE_MAX) code_next = CODE_MAX;
    else if (rounded < -CODE_MAX) code_next = -CODE_MAX;
    else code_next = rounded;
    if (need_clear) code_next = 0;
    clear = need_clear || timeout || (trim_count == 0 && trim_req);
    valid = !need_clear && trim_count == 0;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prev_slow   <= CLEARED;
      prev_fast   <= CLEARED;
      after_clear <= 1'b1;
      need_clear  <= 1'b1;
      residue     <= 0;
      trim        <= 0;
      trim_sum    <= 0;
      trim_count  <= '0;
      zero_q      <= 1'b0;
      clear_q     <= 1'b0;
      unshaped    <= 1'b0;
    end else begin
      unshaped   <= after_clear;
      clear_q    <= clear;
      need_clear <= 1'b0;
      if (!need_clear) begin
        if (timeout || sat) residue <= 0;
        else residue <= value - (rounded <<< FRAC);
        after_clear <= timeout;
        if (!timeout) begin
          prev_slow <= slow;
          prev_fast <= fast;
        end
        if (trim_count != 0) begin
          if (trim_count > 2) trim_sum <= trim_sum + (have_fixed ? fixed : 0);
          if (trim_count == 18) begin
            trim       <= (trim_sum + (have_fixed ? fixed : 0)) >>> 4;
            trim_count <= '0;
            zero_q     <= 1'b0;
          end else begin
            trim_count <= trim_count + 1'b1;
          end
        end else if (trim_req) begin
          trim_count  <= 5'd1;
          trim_sum    <= 0;
          zero_q      <= 1'b1;
          after_clear <= 1'b1;
          residue     <= 0;
        end
      end else begin
        residue     <= 0;
        after_clear <= 1'b1;
      end
      if (trim_load)
        trim <= int'(signed'(trim_value));
      if (clear) begin
        prev_slow <= CLEARED;
        prev_fast <= CLEARED;
      end
    end
  end

  assign code       = CODE_W'(code_next);
  assign code_valid = valid;
  assign saturated  = sat;
  assign trim_now   = 16'(trim);
  assign tdc_zero  = zero_q;
  assign tdc_clear = clear_q & ~clk;
  assign trim_busy = trim_count != 0;

endmodule
