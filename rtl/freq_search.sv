`timescale 1ns / 1ps

// Band and fine search with one frequency comparator, and the DIV-domain Gray counter.
// Each step launches a trial band and fine code at a REF fall, holds the MMD in `sync` for one
// REF cycle and releases it on a REF rise, so the MMD restarts on that edge and the MASH starts
// as after any sync (the release acts as a DIV edge with r = 0). W = 2^W_LOG2 REF cycles after
// the release, at a REF rise, the counter says whether W DIV edges have come: if so the DCO is
// faster than FCW*fref (to one DCO cycle in W*N, about 0.22 % at W = 32) and the trial bit is
// cleared. Eight steps search the band (SAR, fine parked at fine_park), then five the fine code
// (bits 5..1, bit 0 held at 1): 13 steps of W + 2 cycles, 442 cycles, 8.84 us.
//
// The MMD counts M DCO edges after the release, the first of them up to one DCO cycle after it,
// so its first DIV edge comes M - 1 + (0..1) cycles after the release, and the W edges of a
// window span floor(W*alpha) + W*N - 1 + (0..1) cycles where W*FCW are due: a bias of one
// cycle and a half in the worst case (0.39 % at N = 12). mod_extra asks for one more DCO cycle in
// the first MMD cycle of each window (the top adds it to the modulus on the pins while sync is
// high, for N < 16), which centres the error: -1..+1 DCO cycle, 0.26 % at N = 12, and at
// FCW = 16.0, where no modulus 17 exists, 0..-1 cycle, 0.2 %.
//
// The band search brackets the target between band b and b + 1 at the park code, that is between
// the park code and one band step above it; parking at a quarter of the fine range centres that
// bracket in the fine range when a band step is about half of it (1.6 to 3.4 band steps a fine
// range over the corners), where parking in the middle would leave the target past the top of
// the fine range whenever the fine range is under two band steps.
//
// The counter counts DIV rising edges in the DIV domain in Gray code (one bit changes an edge, so
// a capture near an edge reads the old or the new count, never a mix). The search captures it at
// REF rise, where its window ends, and reads it at the next fall; div_count, for lock detection
// and the monitor, is captured at REF fall, away from the DIV edges of a loop in lock, and read
// at the fall after (div_count read at fall k is the count at fall k - 1). Each capture flop
// has at least half a REF cycle to resolve before its word is used.
//
// Ports (REFCK falling edge but `div`, and `sync`, which leaves a rising-edge flop):
//   start      one-cycle request: begin a search (ignored while busy)
//   abort      stop at once: busy and sync low, codes left where they are
//   fine_park  fine code held during the band search
//   busy       high from the fall after start to the fall that raises done
//   fine_phase high during the fine search (sequencer state FINE), low during the band search
//   done       one-cycle pulse with band and fine holding the result
//   band, fine codes to drive while busy (and the result after done)
//   sync       MMD sync, high for one REF cycle from the rise after a trial is launched
//   mod_extra  while sync is high in a search and fcw_int < 16: add one to the modulus on the pins
//   steps      steps taken by the last search (13 when it completes)
//   div_count  DIV rising edges, binary, as captured at the previous REF fall
module freq_search #(
  parameter int W_LOG2 = 5,
  parameter int COUNT_W = 16,
  parameter int BAND_W = 8,
  parameter int FINE_BITS = 6
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 div,
  input  logic                 start,
  input  logic                 abort,
  input  logic [FINE_BITS:0]   fine_park,
  input  logic [4:0]           fcw_int,
  output logic                 busy,
  output logic                 fine_phase,
  output logic                 done,
  output logic [BAND_W-1:0]    band,
  output logic [FINE_BITS:0]   fine,
  output logic                 sync,
  output logic                 mod_extra,
  output logic [3:0]           steps,
  output logic [COUNT_W-1:0]   div_count
);

  localparam int W = 1 << W_LOG2;

  // ---- DIV domain: Gray counter of DIV rising edges
  logic [COUNT_W-1:0] div_bin, div_gray;
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      div_bin  <= '0;
      div_gray <= '0;
    end else begin
      div_bin  <= div_bin + 1'b1;
      div_gray <= (div_bin + 1'b1) ^ ((div_bin + 1'b1) >> 1);
    end
  end

  // ---- REFCK domain: captures at REF fall and at REF rise, Gray to binary
  logic [COUNT_W-1:0] gray_fall, gray_rise, count_rise;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      gray_fall <= '0;
    else
      gray_fall <= div_gray;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      gray_rise <= '0;
    else
      gray_rise <= div_gray;
  end

  for (genvar i = 0; i < COUNT_W; i++) begin : gray_to_binary
    assign div_count[i]  = ^(gray_fall >> i);
    assign count_rise[i] = ^(gray_rise >> i);
  end

  // sync follows the request at REF rise
  logic sync_req;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sync <= 1'b0;
    else
      sync <= sync_req && !abort;
  end

  assign mod_extra = sync && busy && (fcw_int < 5'd16);

  // ---- search
  // A step: fall k launches the trial codes and the sync request; sync is high from the rise
  // after k to the rise after k+1, where the window opens; fall k+2 reads the base count
  // (captured at that rise, with the MMD still held); the rise W cycles later closes the window,
  // and fall k+2+W reads it, decides and launches the next trial. timer counts falls since k.
  localparam int STEP_LEN = W + 2;
  localparam int TIMER_W = W_LOG2 + 2;

  logic [TIMER_W-1:0]   timer;
  logic [COUNT_W-1:0]   base, edges;
  logic [3:0]           bit_index;   // band bits BAND_W-1..0, then fine bits FINE_BITS-1..1
  logic                 fast;

  assign edges = count_rise - base;
  assign fast  = (edges >= COUNT_W'(W));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      fine_phase <= 1'b0;
      done       <= 1'b0;
      band       <= BAND_W'(1) << (BAND_W - 1);
      fine       <= '0;
      sync_req   <= 1'b0;
      steps      <= '0;
      timer      <= '0;
      base       <= '0;
      bit_index  <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        busy       <= 1'b0;
        fine_phase <= 1'b0;
        sync_req   <= 1'b0;
      end else if (!busy) begin
        if (start) begin
          busy       <= 1'b1;
          fine_phase <= 1'b0;
          band       <= BAND_W'(1) << (BAND_W - 1);
          fine       <= fine_park;
          sync_req   <= 1'b1;
          steps      <= '0;
          timer      <= '0;
          bit_index  <= 4'(BAND_W - 1);
        end
      end else begin
        timer <= timer + 1'b1;
        if (timer == TIMER_W'(0))
          sync_req <= 1'b0;
        if (timer == TIMER_W'(1))
          base <= count_rise;
        if (timer == TIMER_W'(STEP_LEN - 1)) begin
          timer <= '0;
          steps <= steps + 1'b1;
          if (!fine_phase) begin
            // band bit decided: too fast clears it
            if (fast)
              band[bit_index] <= 1'b0;
            if (bit_index == 4'd0) begin
              fine_phase <= 1'b1;
              bit_index  <= 4'(FINE_BITS - 1);
              fine       <= (FINE_BITS + 1)'(1) | ((FINE_BITS + 1)'(1) << (FINE_BITS - 1));
            end else begin
              bit_index <= bit_index - 1'b1;
              band[bit_index - 1] <= 1'b1;
            end
            sync_req <= 1'b1;
          end else begin
            if (fast)
              fine[bit_index] <= 1'b0;
            if (bit_index == 4'd1) begin
              busy       <= 1'b0;
              fine_phase <= 1'b0;
              done       <= 1'b1;
            end else begin
              bit_index <= bit_index - 1'b1;
              fine[bit_index - 1] <= 1'b1;
              sync_req <= 1'b1;
            end
          end
        end
      end
    end
  end

endmodule
