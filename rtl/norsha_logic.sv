`timescale 1ns / 1ps

// NORSHA loop logic, clocked by REFCK (NORSHA architecture, sections 3 and 4). At REF fall n the
// raw TDC word of REF edge n is registered and the modulus and DTC code are launched; in the
// low half the readout works out the code, the guard and the PI filter's next fine code from the
// registered word; at rise n+1 the fine code is launched. The loop delay is 2.0 cycles: TDC edge
// n, fine move at rise n+1, and that move shows in the DIV edge of the cycle after. The MMD sync
// release also acts on a rising edge.
module norsha_logic #(
  parameter int RAW_W = 18,
  parameter int WEIGHTS_W = 32,
  parameter int ERROR_W = 12
) (
  input  logic             refck,
  input  logic             rst_n,
  input  logic [RAW_W-1:0] tdc_raw,
  input  logic             div,
  input  logic [4:0]       reg_addr,
  input  logic [15:0]      reg_wdata,
  input  logic             reg_we,
  output logic [15:0]      reg_rdata,
  output logic             dco_en,
  output logic [7:0]       band,
  output logic [63:0]      fine_t,
  output logic [2:0]       mmd_mod,
  output logic             mmd_sync,
  output logic [9:0]       dtc_code,
  output logic             tdc_zero,
  output logic             tdc_clear
);

  // registers
  logic                 run, open_loop, hold, trim_request, keep_trim, trim_load;
  logic                 capture_phase, setpoint_load, enter_track;
  logic [15:0]          tdc_trim, trim_now;
  logic [4:0]           fcw_int;
  logic [19:0]          fcw_frac;
  logic [15:0]          dtc_gain, kp, ki;
  logic [9:0]           dtc_offset;
  logic [7:0]           band_preset;
  logic [6:0]           fine_preset;
  logic [WEIGHTS_W-1:0] tdc_weights;

  // sequencer
  logic [3:0] state;
  logic       mash_restart, trim_req, loop_preset, loop_enable;

  // TDC readout
  logic signed [ERROR_W-1:0] tdc_code, phase_error;
  logic signed [15:0]        setpoint, setpoint_now;
  logic signed [ERROR_W:0]   offset_code;
  logic signed [15:0]        setpoint_use;
  logic                      code_valid, saturated, unshaped, trim_busy, held, guard_hit;
  logic                      guard_en, capture_now, track_first;
  logic [15:0]               guard_hits;

  // MASH and filter
  logic [4:0]  modulus;
  logic [19:0] residue_dtc, residue_lead, residue_lag;
  logic [6:0]  fine, fine_d;
  logic signed [24:0] integrator, integrator_d;

  regs #(.WEIGHTS_W(WEIGHTS_W)) u_regs (
    .clk(refck), .rst_n,
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .run, .open_loop, .hold, .trim_request, .keep_trim, .tdc_trim, .trim_load,
    .capture_phase, .setpoint_load,
    .fcw_int, .fcw_frac, .dtc_gain, .dtc_offset, .kp, .ki,
    .band_preset, .fine_preset, .tdc_weights, .setpoint,
    .status_state(state), .status_band(band), .status_fine(fine), .status_gain(dtc_gain),
    .status_trim(trim_now), .status_guard(guard_hits)
  );

  seq u_seq (
    .clk(refck), .rst_n,
    .run, .trim_request, .keep_trim, .trim_busy,
    .state, .dco_en, .mmd_sync, .mash_restart, .trim_req, .loop_preset, .loop_enable,
    .enter_track
  );

  tdc_readout #(.RAW_W(RAW_W), .WEIGHTS_W(WEIGHTS_W), .CODE_W(ERROR_W)) u_tdc_readout (
    .clk(refck), .rst_n,
    .raw(tdc_raw), .weights(tdc_weights), .trim_req,
    .trim_load, .trim_value(tdc_trim), .guard_en, .trim_now,
    .tdc_zero, .tdc_clear,
    .code(tdc_code), .code_valid, .saturated, .unshaped, .held, .guard_hit, .trim_busy
  );

  mash1 #(.FRAC_W(20)) u_mash1 (
    .clk(refck), .rst_n,
    .restart(mash_restart), .fcw_int, .fcw_frac,
    .modulus, .residue_dtc, .residue_lead, .residue_lag
  );

  loop_filter #(.ERROR_W(ERROR_W), .FRAC(16), .FINE_MAX(64)) u_loop_filter (
    .clk(refck), .rst_n,
    .preset(loop_preset || open_loop), .enable(loop_enable), .hold,
    .fine_preset, .error(phase_error), .error_valid(code_valid && !held),
    .kp, .ki,
    .fine, .fine_t, .integrator, .fine_d, .integrator_d
  );

  dtc_ctrl #(.FRAC_W(20), .CODE_W(10), .GAIN_W(16), .GAIN_FRAC(6)) u_dtc_ctrl (
    .clk(refck), .rst_n,
    .offset(dtc_offset), .gain(dtc_gain), .residue(residue_dtc),
    .code(dtc_code)
  );

  // The loop holds DIVD one setpoint after REFCK (about 1 ns, inside the TDC's linear range),
  // not on it: the trimmed code reads the true interval, and an interval near zero would turn
  // into early conversions.
  // With capture_phase the loop takes the code of its first cycle in TRACK as its setpoint (that
  // cycle's error is then zero), so a start from preset codes begins with no phase step,
  // whatever the MMD's sync latency.
  always_ff @(negedge refck or negedge rst_n) begin
    if (!rst_n)
      track_first <= 1'b0;
    else
      track_first <= enter_track;
  end

  assign capture_now  = track_first && capture_phase && code_valid;
  assign setpoint_use = capture_now ? 16'(tdc_code) : setpoint_now;

  always_ff @(posedge refck or negedge rst_n) begin
    if (!rst_n)
      setpoint_now <= '0;
    else if (setpoint_load)
      setpoint_now <= setpoint;
    else if (capture_now)
      setpoint_now <= setpoint_use;
  end

  assign offset_code = (ERROR_W+1)'(tdc_code) - (ERROR_W+1)'(setpoint_use);
  always_comb begin
    if (offset_code > (ERROR_W+1)'(2 ** (ERROR_W - 1) - 1))
      phase_error = ERROR_W'(2 ** (ERROR_W - 1) - 1);
    else if (offset_code < -(ERROR_W+1)'(2 ** (ERROR_W - 1) - 1))
      phase_error = -ERROR_W'(2 ** (ERROR_W - 1) - 1);
    else
      phase_error = ERROR_W'(offset_code);
  end

  // Guard (NORSHA architecture, section 4): while the loop is closed, a code more than half a
  // lap from the last one taken is held out of the filter, counted here and clears the rings
  // (in tdc_readout). It replaces a fixed window, which a lap misread of 48 codes fell inside.
  assign guard_en = (state == 4'd7);

  always_ff @(posedge refck or negedge rst_n) begin
    if (!rst_n)
      guard_hits <= '0;
    else if (guard_hit && guard_hits != 16'hffff)
      guard_hits <= guard_hits + 16'd1;
  end

  // band search comes here; until then the preset drives the bank
  assign band = band_preset;

  assign mmd_mod = 3'(modulus - 5'd12);

  // div, saturated, unshaped and residue_lag are for the frequency search, lock detection
  // and gain calibration, which are not built yet

endmodule
