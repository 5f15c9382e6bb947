`timescale 1ns / 1ps

// NORSHA loop logic, clocked by REFCK. The TDC code of each reference cycle is captured at REF
// fall together with the launch of the fine code, the next modulus and the DTC code, which gives
// the loop its 1.5-cycle delay; only the MMD sync release acts on the rising edge.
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
  logic                      plausible;
  logic                      code_valid, saturated, unshaped, trim_busy;

  // MASH and filter
  logic [4:0]  modulus;
  logic [19:0] residue_dtc, residue_lead, residue_lag;
  logic [6:0]  fine;
  logic signed [24:0] integrator;

  regs #(.WEIGHTS_W(WEIGHTS_W)) u_regs (
    .clk(refck), .rst_n,
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .run, .open_loop, .hold, .trim_request, .keep_trim, .tdc_trim, .trim_load,
    .capture_phase, .setpoint_load,
    .fcw_int, .fcw_frac, .dtc_gain, .dtc_offset, .kp, .ki,
    .band_preset, .fine_preset, .tdc_weights, .setpoint,
    .status_state(state), .status_band(band), .status_fine(fine), .status_gain(dtc_gain),
    .status_trim(trim_now)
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
    .trim_load, .trim_value(tdc_trim), .trim_now,
    .tdc_zero, .tdc_clear,
    .code(tdc_code), .code_valid, .saturated, .unshaped, .trim_busy
  );

  mash1 #(.FRAC_W(20)) u_mash1 (
    .clk(refck), .rst_n,
    .restart(mash_restart), .fcw_int, .fcw_frac,
    .modulus, .residue_dtc, .residue_lead, .residue_lag
  );

  loop_filter #(.ERROR_W(ERROR_W), .FRAC(16), .FINE_MAX(64)) u_loop_filter (
    .clk(refck), .rst_n,
    .preset(loop_preset || open_loop), .enable(loop_enable), .hold,
    .fine_preset, .error(phase_error), .error_valid(code_valid && plausible),
    .kp, .ki,
    .fine, .fine_t, .integrator
  );

  dtc_ctrl #(.FRAC_W(20), .CODE_W(10), .GAIN_W(16), .GAIN_FRAC(6)) u_dtc_ctrl (
    .clk(refck), .rst_n,
    .offset(dtc_offset), .gain(dtc_gain), .residue(residue_dtc),
    .code(dtc_code)
  );

  // The loop holds DIVD one setpoint after REFCK (about 1 ns, inside the TDC's linear range),
  // not on it: the trimmed code reads the true interval, and an interval near zero would turn
  // into early conversions.
  // With capture_phase the loop takes the phase it finds on entering TRACK as its setpoint,
  // so a start from preset codes begins with no phase step, whatever the MMD's sync latency.
  always_ff @(negedge refck or negedge rst_n) begin
    if (!rst_n)
      setpoint_now <= '0;
    else if (setpoint_load)
      setpoint_now <= setpoint;
    else if (enter_track && capture_phase && code_valid)
      setpoint_now <= 16'(tdc_code);
  end

  assign offset_code = (ERROR_W+1)'(tdc_code) - (ERROR_W+1)'(setpoint_now);
  always_comb begin
    if (offset_code > (ERROR_W+1)'(2 ** (ERROR_W - 1) - 1))
      phase_error = ERROR_W'(2 ** (ERROR_W - 1) - 1);
    else if (offset_code < -(ERROR_W+1)'(2 ** (ERROR_W - 1) - 1))
      phase_error = -ERROR_W'(2 ** (ERROR_W - 1) - 1);
    else
      phase_error = ERROR_W'(offset_code);
  end

  // A reading beyond the tracking window (about 1.7 ns at a 7 ps step) can't come from a loop in
  // lock, where the phase moves at most a few tens of codes a cycle; the TDC's rare misread of a
  // lap is held out of the filter instead of kicking the fine code to a rail.
  localparam int TRACK_WINDOW = 255;
  assign plausible = (phase_error <= ERROR_W'(TRACK_WINDOW)) && (phase_error >= -ERROR_W'(TRACK_WINDOW));

  // band search comes here; until then the preset drives the bank
  assign band = band_preset;

  assign mmd_mod = 3'(modulus - 5'd12);

  // div, saturated, unshaped and residue_lag are for the frequency search, lock detection
  // and gain calibration, which are not built yet

endmodule
