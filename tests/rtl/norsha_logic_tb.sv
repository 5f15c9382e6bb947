`timescale 1ps / 1fs

// norsha_logic around behavioural blocks: the DCO of a band table (dco_table.txt in the run
// folder, model/logic/dco_table.py), the MMD, the DTC (250 ps + 5 ps a code) and the TDC
// (model/tdc_behav.v, 6.2 ps step). Each case resets the logic, writes the registers as a host
// would and runs 1500 reference cycles:
//   search path (CTRL auto): must reach TRACK by cycle 800 (16 us; the specification asks for
//     50 ppm within 20 us of a cold start) without going back to BAND, with no guard hit, and
//     hold |e| <= 3 codes over the last 200 cycles with a mean within 1 code;
//   preset path: every register preloaded as reset is released (as the transistor decks do),
//     run with auto clear: RESET, ALIGN (zero trim, release with N - k), ACQUIRE and TRACK in
//     that order with no other state, TRACK by cycle 150, and the same error limits.
// A long case at FCW 14.3 (9000 cycles) must reach LOCK (a clean 2^13-cycle window of
// lock_detect) with no loss of lock; then the measurement of codes per DCO period (CTRL bit 12)
// must give Tdco / 6.2 ps within 1 %, and the monitor, over 2^8 cycles on that scale, must read
// 256 DIV edges, a modulus sum of 256 * 14.3 within one, a mean code within one of the setpoint
// and a step of 6200 fs within 1 %.
// A drift case at FCW 14.25 with the band step B written 40 % large (34 fine LSBs): the DCO
// drifts -3 ppm a cycle for 6000 cycles (-18000 ppm); band re-centring must hop at least twice,
// the loop never leave TRACK or LOCK, |e| stay within 30 codes (under half a lap) outside the
// 200 cycles after each hop, the peak after the second hop be smaller than after the first (B
// refined in between), and B end within 15 % of the band step measured on the table.
// Cases with the DTC gain preset 10 % and 20 % low and 28 % high need the gain search of
// ACQUIRE (CTRL cal_on set): without it |e| swings with the residue (+-11 codes at 10 %), ACQUIRE never shifts to
// TRACK and times out to BAND; they also check the gain found, within 1 % of Tdco / 5 ps.
module norsha_logic_tb;

  localparam real STEP_PS = 60.1 - 53.9;
  localparam int CYCLES = 1500;

  reg refck = 1'b0, rst_n;
  reg [4:0] addr = '0;
  reg [15:0] wdata = '0;
  reg we = 1'b0;
  wire [15:0] rdata;
  wire dco_en, mmd_sync, tdc_zero, tdc_clear, dco, div, divd;
  wire [7:0] band;
  wire [63:0] fine_t;
  wire [2:0] mmd_mod;
  wire [9:0] dtc_code;
  wire [17:0] raw;

  norsha_logic u (
    .refck, .rst_n, .tdc_raw(raw), .div, .reg_addr(addr), .reg_wdata(wdata), .reg_we(we),
    .reg_rdata(rdata), .dco_en, .band, .fine_t, .mmd_mod, .mmd_sync, .dtc_code, .tdc_zero,
    .tdc_clear
  );
  dco_model #(.TABLE("dco_table.txt")) u_dco (.en(dco_en), .band, .fine_t, .out(dco));
  mmd_model u_mmd (.dco, .mod(mmd_mod), .sync(mmd_sync), .div);
  dtc_behav #(.OFFSET_PS(250.0), .STEP_PS(5.0)) u_dtc (.in(div), .code(dtc_code), .out(divd));
  tdc_behav u_tdc (
    .start(refck), .stop(divd), .zero(tdc_zero), .clear(tdc_clear), .early(raw[17]),
    .caught(raw[16]), .scnt(raw[15:11]), .fcnt(raw[10:6]), .stap(raw[5:3]), .ftap(raw[2:0])
  );

  always #10000 refck = ~refck;

  task automatic wr(input logic [4:0] a, input int d);
    @(posedge refck);
    addr = a;
    wdata = 16'(d);
    we = 1'b1;
    @(posedge refck);
    we = 1'b0;
  endtask

  int failures = 0, misses = 0;

  // one case; returns through the globals below
  int track_at, band_again, worst, sum, taken;

  task automatic drift_case();
    real fcw, drift, lsb, step_lsb;
    int hops, cyc, worst_e, left, since, peak [0:7];
    fcw = 14.25;
    rst_n = 1'b0;
    u_dco.set_drift(0.0);
    u_dco.set_start(250.0);
    repeat (3) @(posedge refck);
    rst_n = 1'b1;
    wr(5'h05, int'(0.09 * fcw * 50e6 * STEP_PS * 1e-12 / (185e3 * 20e-9) * 4096 + 0.5));
    wr(5'h06, int'(0.09 * fcw * 50e6 * STEP_PS * 1e-12 / (185e3 * 20e-9) * 0.09 / 2.56 * 65536 + 0.5));
    wr(5'h04, 150);
    wr(5'h03, int'(1e12 / (fcw * 50e6) / 5.0 * 64 + 0.5));
    wr(5'h01, 16'h0000);
    wr(5'h02, (14 << 4) | 4'h4);
    wr(5'h0a, int'(6 * 53.9 / STEP_PS * 256 + 0.5));
    wr(5'h0c, int'(1000 / STEP_PS + 0.5));
    wr(5'h0d, (34 << 8) | 10);
    wr(5'h00, 16'h0041);
    hops = 0;
    since = 100000;
    foreach (peak[i]) peak[i] = 0;
    worst_e = 0;
    left = 0;
    drift = 0.0;
    for (cyc = 0; cyc < 7000; cyc++) begin
      @(posedge refck);
      #1;
      if (u.hop_up || u.hop_down) begin
        hops++;
        since = 0;
      end else
        since++;
      if (hops > 0 && hops <= 8 && since < 200) begin
        if (u.error_q > peak[hops - 1]) peak[hops - 1] = u.error_q;
        if (-u.error_q > peak[hops - 1]) peak[hops - 1] = -u.error_q;
      end
      if (cyc >= 800 && since >= 200) begin
        if (cyc < 6800) begin
          drift = drift - 3.0;
          u_dco.set_drift(drift);
        end
        if (u.error_q > worst_e) worst_e = u.error_q;
        if (-u.error_q > worst_e) worst_e = -u.error_q;
      end
      if (cyc >= 800 && u.state != 4'd7 && u.state != 4'd8) left++;
    end
    // the band step at the last band, in fine LSBs, from the table at fine 32
    lsb = (1e6 / u_dco.t_fine64[band] - 1e6 / u_dco.t_fine0[band]) / 64.0;
    step_lsb = (1e6 / (u_dco.t_fine0[band] + (u_dco.t_fine64[band] - u_dco.t_fine0[band]) / 2.0)
                - 1e6 / (u_dco.t_fine0[band - 1] + (u_dco.t_fine64[band - 1] - u_dco.t_fine0[band - 1]) / 2.0)) / lsb;
    $display("drift: fcw %.4f: %0d hops, band %0d, cycles out of TRACK and LOCK %0d, |e| <= %0d away from hops, peak |e| in the 200 cycles after each hop %0d %0d %0d, B %0d against a band step of %.1f fine LSBs",
             fcw, hops, band, left, worst_e, peak[0], peak[1], peak[2], u.b_now, step_lsb);
    if (hops < 2 || left != 0 || worst_e > 30 || peak[1] >= peak[0]
        || $abs(u.b_now - step_lsb) > 0.15 * step_lsb) begin
      $display("FAIL drift");
      failures++;
    end
    u_dco.set_drift(0.0);
  endtask

  task automatic lock_case();
    real fcw, step_fs, mean, tdco;
    int lock_at, cyc;
    fcw = 14.3;
    // the search path as in run_case, then a longer run and the monitor
    rst_n = 1'b0;
    u_dco.set_start(450.0);
    repeat (3) @(posedge refck);
    rst_n = 1'b1;
    wr(5'h05, int'(0.09 * fcw * 50e6 * STEP_PS * 1e-12 / (185e3 * 20e-9) * 4096 + 0.5));
    wr(5'h06, int'(0.09 * fcw * 50e6 * STEP_PS * 1e-12 / (185e3 * 20e-9) * 0.09 / 2.56 * 65536 + 0.5));
    wr(5'h04, 150);
    wr(5'h03, int'(1e12 / (fcw * 50e6) / 5.0 * 64 + 0.5));
    wr(5'h01, int'($floor(0.3 * 1048576.0 + 0.5)) & 16'hffff);
    wr(5'h02, (14 << 4) | (int'($floor(0.3 * 1048576.0 + 0.5)) >> 16));
    wr(5'h0a, int'(6 * 53.9 / STEP_PS * 256 + 0.5));
    wr(5'h0c, int'(1000 / STEP_PS + 0.5));
    wr(5'h00, 16'h0841);   // run, auto, monitor window 2^8
    lock_at = -1;
    for (cyc = 0; cyc < 9000; cyc++) begin
      @(posedge refck);
      #1;
      if (u.state == 4'd8 && lock_at < 0) lock_at = cyc;
    end
    wr(5'h00, 16'h1841);   // and measure codes per DCO period
    repeat (100) @(posedge refck);
    tdco = u.tdco_measured / 256.0;
    repeat (600) @(posedge refck);
    #1;
    step_fs = u.monitor_step_fs / 256.0;
    mean = u.monitor_mean / 256.0;
    $display("lock: fcw %.4f: LOCK at cycle %0d, state %0d, LOL count %0d; codes per Tdco %.2f (%0d, Tdco / 6.2 ps %.2f, g %.2f); monitor %0d edges, modulus sum %0d, %0d valid, mean %.2f codes, spread %0d, step %.1f fs",
             fcw, lock_at, u.state, u.lol_count, tdco, u.tdco_valid, 1e12 / (fcw * 50e6) / STEP_PS, u.dtc_g / 64.0,
             u.monitor_div_edges, u.monitor_mod_sum, u.monitor_n_valid, mean, u.monitor_spread,
             step_fs);
    if (lock_at < 0 || u.state != 4'd8 || u.lol_count != 0 || u.monitor_div_edges != 256
        || !u.tdco_valid || $abs(tdco - 1e12 / (fcw * 50e6) / STEP_PS) > 0.01 * 1e12 / (fcw * 50e6) / STEP_PS
        || $abs(real'(u.monitor_mod_sum) - 256 * fcw) > 1.0 || u.monitor_n_valid != 256
        || $abs(mean - real'(int'(1000 / STEP_PS + 0.5))) > 1.0
        || $abs(step_fs - 1000.0 * STEP_PS) > 0.01 * 1000.0 * STEP_PS) begin
      $display("FAIL lock");
      failures++;
    end
  endtask

  task automatic run_case(input string name, input real fcw, input real start_ps, input bit auto,
                          input real g_scale, input int band_preset, input int fine_preset,
                          input bit expect_miss);
    int n, frac, cyc, prev_state, n_states;
    int states [0:3];
    real kp, ki, g;
    bit ok;
    rst_n = 1'b0;
    u_dco.set_start(start_ps);
    repeat (3) @(posedge refck);
    rst_n = 1'b1;
    n = int'($floor(fcw));
    frac = int'($floor((fcw - n) * 1048576.0 + 0.5));
    kp = 0.09 * fcw * 50e6 * STEP_PS * 1e-12 / (185e3 * 20e-9);
    ki = kp * 0.09 / (4 * 0.64);
    g = 1e12 / (fcw * 50e6) / 5.0 * g_scale;
    if (!auto) begin
      // preloaded at the release, as norsha_cosim does for the transistor decks
      u.u_regs.kp = 16'(int'(kp * 4096 + 0.5));
      u.u_regs.ki = 16'(int'(ki * 65536 + 0.5));
      u.u_regs.dtc_offset = 10'd150;
      u.u_regs.dtc_gain = 16'(int'(g * 64 + 0.5));
      u.u_regs.fcw_int = 5'(n);
      u.u_regs.fcw_frac = 20'(frac);
      u.u_regs.tdc_weights[31:16] = 16'(int'(6 * 53.9 / STEP_PS * 256 + 0.5));
      u.u_regs.setpoint = 16'(int'(1000 / STEP_PS + 0.5));
      u.u_regs.band_preset = 8'(band_preset);
      u.u_regs.fine_preset = 7'(fine_preset);
      u.u_regs.run = 1'b1;
      @(negedge refck);
      u.setpoint_now = 16'(int'(1000 / STEP_PS + 0.5));
    end else begin
    wr(5'h05, int'(kp * 4096 + 0.5));
    wr(5'h06, int'(ki * 65536 + 0.5));
    wr(5'h04, 150);
    wr(5'h03, int'(g * 64 + 0.5));
    wr(5'h01, frac & 16'hffff);
    wr(5'h02, (n << 4) | (frac >> 16));
    wr(5'h0a, int'(6 * 53.9 / STEP_PS * 256 + 0.5));
    wr(5'h0c, int'(1000 / STEP_PS + 0.5));
    // run, auto, and cal_on for the gain search where the preset is off
    wr(5'h00, g_scale != 1.0 ? 16'h00c1 : 16'h0041);
    end
    if (u.refused || u.fcw_int != 5'(n) || u.fcw_frac != 20'(frac)) begin
      $display("FAIL %s: a register write was refused or the word in use is wrong", name);
      failures++;
    end
    track_at = -1;
    band_again = 0;
    worst = 0;
    sum = 0;
    taken = 0;
    prev_state = -1;
    n_states = 0;
    for (cyc = 0; cyc < CYCLES; cyc++) begin
      @(posedge refck);
      #1;
      if (u.state != prev_state && n_states < 4) begin
        states[n_states] = u.state;
        n_states++;
      end
      if (u.state == 4'd7 && track_at < 0) track_at = cyc;
      if (u.state == 4'd3 && prev_state == 4'd5) band_again++;
      prev_state = u.state;
      if (cyc >= CYCLES - 200) begin
        if (u.error_q > worst) worst = u.error_q;
        if (-u.error_q > worst) worst = -u.error_q;
        sum += u.error_q;
        taken++;
      end
    end
    ok = track_at >= 0 && track_at <= (auto ? 800 : 150) && band_again == 0
         && (auto || (n_states >= 3 && states[0] == 6 && states[1] == 5 && states[2] == 7))
         && u.guard_hits == 0 && worst <= 3 && sum <= taken && -sum <= taken
         && $abs(u.dtc_g / 64.0 - g / g_scale) <= 0.01 * g / g_scale;
    $display("%s: fcw %.4f start %.0f ps: TRACK at cycle %0d, back to BAND %0d, band %0d fine %0d, guard hits %0d, last 200 |e| <= %0d, mean %.2f, g %.2f (Tdco / 5 ps %.2f, preset %.2f)",
             name, fcw, start_ps, track_at, band_again, band, u.fine, u.guard_hits, worst,
             real'(sum) / taken, u.dtc_g / 64.0, g / g_scale, g);
    if (expect_miss) begin
      if (ok) begin
        $display("FAIL %s: a listed miss passed; take it off the list", name);
        failures++;
      end else begin
        $display("MISS %s (listed)", name);
        misses++;
      end
    end else if (!ok) begin
      $display("FAIL %s", name);
      failures++;
    end
  endtask

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    run_case("search", 13.0, 0.0, 1, 1.0, 0, 0, 0);
    run_case("search", 14.25, 700.0, 1, 1.0, 0, 0, 0);
    run_case("search", 16.0, 1400.0, 1, 1.0, 0, 0, 0);
    run_case("search", 12.05, 300.0, 1, 1.0, 0, 0, 0);
    run_case("search", 15.9, 1000.0, 1, 1.0, 0, 0, 0);
    run_case("preset", 14.25, 300.0, 0, 1.0, 182, 21, 0);
    run_case("g_low_10pct", 14.3, 300.0, 1, 0.9, 0, 0, 0);
    run_case("g_low_20pct", 13.55, 900.0, 1, 0.8, 0, 0, 0);
    run_case("g_high_28pct", 15.45, 200.0, 1, 1.28, 0, 0, 0);
    lock_case();
    drift_case();
    $display("failures %0d, listed misses %0d", failures, misses);
    if (failures == 0) $display("PASS norsha_logic_tb");
    $finish;
  end

endmodule
