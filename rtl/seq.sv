`timescale 1ns / 1ps

// Start-up sequencer. After reset the codes are held at their presets with the MMD in sync;
// setting run releases sync on a REF rising edge, the TDC zero trim runs in ALIGN, and TRACK
// closes the PI loop from the preset integrator. The frequency search, the acquisition gear
// shift and lock detection will sit between PRESET and TRACK and after it, using the state
// codes kept free below.
module seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       trim_request,
  input  logic       keep_trim,
  input  logic       trim_busy,
  output logic [3:0] state,
  output logic       dco_en,
  output logic       mmd_sync,
  output logic       mash_restart,
  output logic       trim_req,
  output logic       loop_preset,
  output logic       loop_enable,
  output logic       enter_track
);

  typedef enum logic [3:0] {
    RESET  = 4'd0,
    PRESET = 4'd1,
    // 2 to 5 kept for BIAS, BAND, FINE and ACQUIRE
    ALIGN  = 4'd6,
    TRACK  = 4'd7
    // 8 kept for LOCK
  } state_t;

  state_t     current;
  logic       trim_seen;
  logic [1:0] settle;

  assign state        = current;
  assign dco_en       = (current != RESET);
  assign mash_restart = mmd_sync;
  assign loop_preset  = (current == RESET) || (current == PRESET);
  assign loop_enable  = (current == TRACK);
  assign enter_track  = (current == ALIGN) && run && (keep_trim ? settle == 2'd1 : trim_seen && !trim_busy);

  // the one action on the REF rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      mmd_sync <= 1'b1;
    else
      mmd_sync <= !((current == PRESET && run) || current == ALIGN || current == TRACK);
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current   <= RESET;
      trim_req  <= 1'b0;
      trim_seen <= 1'b0;
      settle    <= 2'd0;
    end else begin
      trim_req <= 1'b0;
      case (current)
        RESET: current <= PRESET;

        PRESET:
          if (run && !mmd_sync) begin
            current   <= ALIGN;
            trim_req  <= !keep_trim;
            trim_seen <= 1'b0;
            settle    <= 2'd0;
          end

        // with keep_trim the loaded trim stands, and two cycles pass for the first DIV edge
        ALIGN: begin
          if (trim_busy)
            trim_seen <= 1'b1;
          if (settle != 2'd3)
            settle <= settle + 2'd1;
          if (!run)
            current <= PRESET;
          else if (enter_track)
            current <= TRACK;
        end

        TRACK:
          if (!run)
            current <= PRESET;
          else if (trim_request) begin
            current   <= ALIGN;
            trim_req  <= 1'b1;
            trim_seen <= 1'b0;
          end

        default: current <= RESET;
      endcase
    end
  end

endmodule
