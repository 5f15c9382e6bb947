`timescale 1ns / 1ps

// freq_search around the behavioural DCO of a band table and the behavioural MMD, with mash1
// stepping the modulus as in the loop. For each word and DCO start phase: 13 steps, at most
// 9 us, the result within 0.25 % of FCW*fref, and the target inside the fine range of the chosen
// band with 10 % of the range to spare on each side; and div_count, read at each fall, equal to
// the DIV edges counted by the bench up to the fall before. The table is dco_table.txt in the
// run folder (model/logic/dco_table.py).
module freq_search_tb;

  logic refck = 1'b0, rst_n, start = 1'b0;
  logic [4:0]  fcw_int = 5'd14;
  logic [19:0] fcw_frac = '0;
  logic        dco, div, busy, fine_phase, done, sync, mod_extra, en = 1'b0;
  logic [7:0]  band;
  logic [6:0]  fine;
  logic [3:0]  steps;
  logic [15:0] div_count;
  logic [4:0]  modulus;
  logic [19:0] residue_dtc, residue_lead, residue_lag;
  logic [63:0] fine_t;

  always #10 refck = ~refck;

  freq_search u_search (
    .clk(refck), .rst_n, .div, .start, .abort(1'b0), .fine_park(7'd16), .fcw_int,
    .busy, .fine_phase, .done, .band, .fine, .sync, .mod_extra, .steps, .div_count
  );

  mash1 #(.FRAC_W(20)) u_mash (
    .clk(refck), .rst_n, .restart(sync), .fcw_int, .fcw_frac,
    .modulus, .residue_dtc, .residue_lead, .residue_lag
  );

  always_comb for (int i = 0; i < 64; i++) fine_t[i] = (fine > 7'(i));

  dco_model #(.TABLE("dco_table.txt")) u_dco (.en, .band, .fine_t, .out(dco));
  mmd_model u_mmd (.dco, .mod(3'(modulus - 5'd12 + 5'(mod_extra))), .sync, .div);

  int  failures = 0, cases = 0;
  real worst_pct = 0.0;

  function real freq_mhz(input int b, input real k);
    freq_mhz = 1e6 / (u_dco.t_fine0[b] + (u_dco.t_fine64[b] - u_dco.t_fine0[b]) * k / 64.0);
  endfunction

  task automatic run_case(input real fcw, input real start_ps);
    real target, f, err, lo, hi, t0, took;
    int  n;
    n = int'($floor(fcw));
    if (n >= 16) begin
      fcw_int = 5'd16; fcw_frac = '0;
    end else begin
      fcw_int = 5'(n);
      fcw_frac = 20'($rtoi((fcw - n) * 1048576.0 + 0.5));
    end
    target = fcw * 50.0;
    en = 1'b0;
    u_dco.set_start(start_ps);
    @(posedge refck);
    en = 1'b1;
    @(negedge refck);
    #1 start = 1'b1;
    @(negedge refck);
    t0 = $realtime;
    #1 start = 1'b0;
    fork : wait_done
      @(posedge done) disable wait_done;
      #20000 disable wait_done;
    join
    took = $realtime - t0;
    cases++;
    if (!done) begin
      $display("FAIL fcw %.4f start %.0f ps: no result within 20 us", fcw, start_ps);
      failures++;
      return;
    end
    f   = freq_mhz(band, fine);
    err = 100.0 * (f - target) / target;
    lo  = freq_mhz(band, 6.4);
    hi  = freq_mhz(band, 57.6);
    if ($abs(err) > worst_pct) worst_pct = $abs(err);
    if (steps != 4'd13 || took > 9000.0 || $abs(err) > 0.25 || target < lo || target > hi) begin
      $display("FAIL fcw %.4f start %.0f ps: band %0d fine %0d steps %0d %.0f ns, %.3f %%, range %.2f..%.2f MHz",
               fcw, start_ps, band, fine, steps, took, err, lo, hi);
      failures++;
    end else
      $display("fcw %.4f start %4.0f ps: band %3d fine %2d, %.0f ns, error %+.3f %%", fcw, start_ps,
               band, fine, took, err);
  endtask

  real words [0:9] = '{12.0, 12.015625, 12.55, 13.0, 13.5, 14.25, 14.3, 15.45, 15.9, 16.0};

  // div_count read at a fall is the count of DIV rising edges at the fall before
  int div_edges = 0, seen_at_fall = 0, count_checks = 0, count_errors = 0;
  always @(posedge div) if (rst_n) div_edges++;
  always @(negedge refck) if (rst_n) begin
    if (div_count !== 16'(seen_at_fall)) count_errors++;
    count_checks++;
    seen_at_fall = div_edges;
  end

  initial begin
    #1 rst_n = 1'b0;
    #34 rst_n = 1'b1;
    foreach (words[w])
      for (int p = 0; p < 3; p++)
        run_case(words[w], 123.0 + 517.0 * p);
    if (count_errors != 0 || count_checks < 1000) begin
      $display("FAIL div_count: %0d of %0d reads differ from the edges counted", count_errors, count_checks);
      failures++;
    end
    $display("cases %0d, failures %0d, worst error %.3f %%, div_count reads %0d", cases, failures,
             worst_pct, count_checks);
    if (failures == 0) $display("PASS freq_search_tb");
    $finish;
  end

endmodule
