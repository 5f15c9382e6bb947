`timescale 1ps / 1fs

// Loop logic as one d_cosim block: norsha_logic, a host that replays register writes from a
// text file in the run folder, and a per-reference-cycle logger. With INVERT = 1 every output
// bound for an analog block is complemented, because the transistor deck passes each of them
// through one kit inverter. The thermometer word leaves as two 32-bit ports because the
// Icarus shim of d_cosim swaps the 32-bit halves of a wider port on its output nodes.
//
// Register write file (default presets.txt), one write a line, '#' starts a comment:
//   <cycle> <address> <value>
// cycle is decimal, counted in REF falls after reset release; address and value are hex.
// Writes are made in file order, at most one per cycle, each at its cycle or the first free
// cycle after it.
module norsha_cosim #(
  parameter INVERT = 0,
  parameter RAW_W = 18,
  parameter RESET_CYCLES = 2,
  parameter PRESET_FILE = "presets.txt",
  parameter LOG_FILE = "cycles.log"
) (
  input  wire             refck,
  input  wire             div,
  input  wire [RAW_W-1:0] tdc_raw,
  output wire             dco_en,
  output wire [7:0]       band,
  output wire [31:0]      fine_t_high,
  output wire [31:0]      fine_t_low,
  output wire [2:0]       mmd_mod,
  output wire             mmd_sync,
  output wire [9:0]       dtc_code,
  output wire             tdc_zero,
  output wire             tdc_clear
);

  localparam MAX_WRITES = 256;
  localparam RAW_WEIGHTS_W = 32;

  reg        rst_n;
  reg [4:0]  reg_addr;
  reg [15:0] reg_wdata;
  reg        reg_we;
  wire [15:0] reg_rdata;

  wire        logic_dco_en, logic_sync, logic_zero, logic_clear;
  wire [7:0]  logic_band;
  wire [63:0] logic_fine_t;
  wire [2:0]  logic_mod;
  wire [9:0]  logic_dtc;

  norsha_logic #(.RAW_W(RAW_W)) u_logic (
    .refck(refck), .rst_n(rst_n), .tdc_raw(tdc_raw), .div(div),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .dco_en(logic_dco_en), .band(logic_band), .fine_t(logic_fine_t), .mmd_mod(logic_mod),
    .mmd_sync(logic_sync), .dtc_code(logic_dtc), .tdc_zero(logic_zero), .tdc_clear(logic_clear)
  );

  wire polarity = (INVERT != 0);
  assign dco_en    = logic_dco_en ^ polarity;
  assign band      = logic_band ^ {8{polarity}};
  assign fine_t_high = logic_fine_t[63:32] ^ {32{polarity}};
  assign fine_t_low  = logic_fine_t[31:0] ^ {32{polarity}};
  assign mmd_mod   = logic_mod ^ {3{polarity}};
  assign mmd_sync  = logic_sync ^ polarity;
  assign dtc_code  = logic_dtc ^ {10{polarity}};
  assign tdc_zero  = logic_zero ^ polarity;
  assign tdc_clear = logic_clear ^ polarity;

  // write list
  integer    write_cycle [0:MAX_WRITES-1];
  reg [4:0]  write_addr  [0:MAX_WRITES-1];
  reg [15:0] write_value [0:MAX_WRITES-1];
  integer    write_count;
  integer    next_write;
  integer    cycle;
  integer    rises;
  integer    log_handle;

  initial begin : load_writes
    integer handle, fields, line_cycle, line_addr, line_value;
    reg [8*256-1:0] line;
    write_count = 0;
    next_write = 0;
    cycle = 0;
    rises = 0;
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 5'd0;
    reg_wdata = 16'd0;
    handle = $fopen(PRESET_FILE, "r");
    if (handle == 0) begin
      $display("norsha_cosim: cannot open %0s", PRESET_FILE);
      $finish_and_return(1);
    end
    while (!$feof(handle)) begin
      line = 0;
      if ($fgets(line, handle) != 0) begin
        fields = $sscanf(line, "%d %h %h", line_cycle, line_addr, line_value);
        if (fields == 3) begin
          if (write_count == MAX_WRITES) begin
            $display("norsha_cosim: more than %0d writes in %0s", MAX_WRITES, PRESET_FILE);
            $finish_and_return(1);
          end
          write_cycle[write_count] = line_cycle;
          write_addr[write_count] = line_addr[4:0];
          write_value[write_count] = line_value[15:0];
          write_count = write_count + 1;
        end else if (fields > 0 || !blank_or_comment(line)) begin
          $display("norsha_cosim: unreadable line in %0s: %0s", PRESET_FILE, line);
          $finish_and_return(1);
        end
      end
    end
    $fclose(handle);
    log_handle = $fopen(LOG_FILE, "w");
    $fdisplay(log_handle, "cycle time_ps state code valid saturated fine integrator band modulus dtc gain trim_busy trim held guard_hits tdc_code setpoint");
  end

  function blank_or_comment(input [8*256-1:0] text);
    integer i;
    reg [7:0] c;
    reg done;
    begin
      blank_or_comment = 1'b1;
      done = 1'b0;
      for (i = 255; i >= 0; i = i - 1) begin
        c = text[8*i +: 8];
        if (!done && c != 0 && c != " " && c != "\t" && c != "\n" && c != "\r") begin
          blank_or_comment = (c == "#");
          done = 1'b1;
        end
      end
    end
  endfunction

  // The setpoint in use and the readout's trim are registers of the rising edge, which at the
  // rise of the reset release still act as reset: they are preloaded at the fall after it.
  reg [15:0] late_setpoint, late_trim;
  reg        late_setpoint_set, late_trim_set;
  initial begin
    late_setpoint_set = 1'b0;
    late_trim_set = 1'b0;
  end

  always @(negedge refck) begin
    if (late_setpoint_set) u_logic.setpoint_now = late_setpoint;
    if (late_trim_set) u_logic.u_tdc_readout.trim = late_trim;
    late_setpoint_set = 1'b0;
    late_trim_set = 1'b0;
  end

  // Preload: writes listed at cycle 0 are placed straight into the register file as reset
  // is released, as if a host had written them long before. The transistor decks use it to
  // start in lock without spending simulated reference cycles on register writes.
  task preload(input [4:0] address, input [15:0] value);
    begin
      case (address)
        5'h00: begin
          u_logic.u_regs.run = value[0];
          u_logic.u_regs.open_loop = value[1];
          u_logic.u_regs.hold = value[2];
          u_logic.u_regs.keep_trim = value[4];
          u_logic.u_regs.auto_start = value[6];
          u_logic.u_regs.cal_on = value[7];
          u_logic.u_regs.monitor_log2 = value[11:8];
        end
        5'h01: u_logic.u_regs.fcw_lo_shadow = value;
        5'h02: begin
          if (value[15:9] != 0 || value[8:4] < 5'd12 || value[8:4] > 5'd16
              || (value[8:4] == 5'd16 && (value[3:0] != 0 || u_logic.u_regs.fcw_lo_shadow != 0))) begin
            $display("norsha_cosim: preloaded FCW_HI %h is outside 12.0 to 16.0", value);
            $finish_and_return(1);
          end
          u_logic.u_regs.fcw_hi_shadow = value[8:0];
          u_logic.u_regs.dtc_gain = u_logic.u_regs.gain_shadow;
          u_logic.u_regs.fcw_int = value[8:4];
          u_logic.u_regs.fcw_frac = {value[3:0], u_logic.u_regs.fcw_lo_shadow};
        end
        5'h03: u_logic.u_regs.gain_shadow = value;
        5'h04: u_logic.u_regs.dtc_offset = value[9:0];
        5'h05: u_logic.u_regs.kp = value;
        5'h06: u_logic.u_regs.ki = value;
        5'h07: u_logic.u_regs.band_preset = value[7:0];
        5'h08: u_logic.u_regs.fine_preset = value[6:0];
        5'h09: u_logic.u_regs.tdc_weights[15:0] = value;
        5'h0a: u_logic.u_regs.tdc_weights[RAW_WEIGHTS_W-1:16] = value[RAW_WEIGHTS_W-17:0];
        5'h0c: begin
          u_logic.u_regs.setpoint = value;
          late_setpoint = value;
          late_setpoint_set = 1'b1;
        end
        5'h0d: begin
          u_logic.u_regs.mu_shift = value[3:0];
          u_logic.u_regs.align_k = value[6:4];
          u_logic.u_regs.band_step = value[15:8];
        end
        5'h0e: u_logic.u_regs.phase_offset = value;
        5'h0f: u_logic.u_regs.codes_per_tdco = value;
        5'h0b: begin
          u_logic.u_regs.tdc_trim = value;
          late_trim = value;
          late_trim_set = 1'b1;
        end
        default: begin
          $display("norsha_cosim: register %0h can't be preloaded", address);
          $finish_and_return(1);
        end
      endcase
    end
  endtask

  // host: reset, then one write a cycle, set up on the rising edge for the next fall
  always @(posedge refck) begin
    rises = rises + 1;
    if (rises == RESET_CYCLES) begin
      rst_n <= 1'b1;
      while (next_write < write_count && write_cycle[next_write] == 0) begin
        preload(write_addr[next_write], write_value[next_write]);
        next_write = next_write + 1;
      end
    end
    reg_we <= 1'b0;
    if (rst_n && next_write < write_count && write_cycle[next_write] <= cycle + 1) begin
      reg_addr  <= write_addr[next_write];
      reg_wdata <= write_value[next_write];
      reg_we    <= 1'b1;
      next_write = next_write + 1;
    end
  end

  // logger: one line a reference cycle, written at the rise n+1 after REF fall n, from the
  // values just before that rise: the time of fall n, the state after it, the phase error of
  // REF edge n worked out in the low half, whether it entered the filter (valid), saturated,
  // the fine code and integrator that rise n+1 loads, the band, the modulus and DTC code
  // launched at fall n, the gain, trim_busy, the trim, whether the guard held the code out
  // (held), the guard's count of hits so far, the trimmed TDC code of REF edge n (tdc_code: the
  // interval REF to DIVD in codes, +-2047 when saturated) and the setpoint that `code` is taken
  // against (ACQUIRE's working setpoint, else T0 plus PHASE_OFFSET). No delay inside Verilog: a delayed event can
  // fall inside an analog step that ngspice later rejects, which the d_cosim shim reports as a
  // time reversal.
  real    logged_time;
  reg     logged_pending;
  initial logged_pending = 1'b0;

  always @(negedge refck)
    if (rst_n) begin
      cycle = cycle + 1;
      logged_time = $realtime;
      logged_pending = 1'b1;
    end

  always @(posedge refck)
    if (logged_pending) begin
      logged_pending = 1'b0;
      $fdisplay(log_handle, "%0d %0.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                cycle, logged_time, u_logic.state, u_logic.phase_error,
                u_logic.code_valid && !u_logic.held, u_logic.saturated,
                u_logic.fine_d, u_logic.integrator_d, u_logic.band, u_logic.modulus,
                u_logic.dtc_code, u_logic.dtc_g, u_logic.trim_busy, $signed(u_logic.trim_now),
                u_logic.held, u_logic.guard_hits + u_logic.guard_hit, u_logic.tdc_code,
                (u_logic.state == 4'd5) ? u_logic.acq_ref
                                        : u_logic.setpoint_now + u_logic.phase_offset);
      $fflush(log_handle);
    end

endmodule
