`timescale 1ps / 1fs

// Top of the logic bench: norsha_logic closed around behavioural analog blocks, all in Icarus.
//   REF     50 MHz clock from t = 0 (rising edges at k*20 ns), which a script can stop
//   DCO     model/logic/dco_model.v with the band table dco_table.txt of the run folder
//   MMD     model/logic/mmd_model.v, DIV D_DIV_PS after the DCO edge that ends a cycle
//   DTC     model/cosim/dtc_behav.v, D0 + code*step after DIV
//   TDC     model/tdc_behav.v, START = REF, STOP = DIVD, the raw word to the logic
// A host replays the script SCRIPT (one command a line, "# " comments; cycles count REF falls
// after the reset release):
//   write CYCLE ADDR VALUE     register write (hex address and value) at that fall or the
//                              first free one after it, one write a fall
//   read ADDR ...              status registers (hex) logged at every fall, in this order
//   drift CYCLE PPM SLOPE      DCO drift set to PPM at that fall, then moved by SLOPE ppm a cycle
//   drift_at STATE PPM         DCO drift set to PPM at the first fall that reads STATE (0x10)
// Writes go out in file order; drift, dco_phase and ref_stop lines must come in cycle order.
//   dco_phase CYCLE PS         one DCO half period lengthened by PS at that fall (start phase)
//   ref_stop CYCLE CYCLES      REF held low from that fall for CYCLES reference periods
//   end CYCLE                  stop at that fall
// Any other line stops the run with an error. The log LOG has one line a REF fall:
//   cycle t_ps dt_ps period_ps band fine dtc sync en mod lead_ps status...
// dt_ps is the time from the last REF rise to the first DIVD rise after it, or -1 when no DIVD
// rose since that REF rise; period_ps is the DCO period in use; mod is the modulus on the pins
// (12 + mmd_mod); lead_ps is how long before that REF rise the last DIVD rise came, when it came
// after the fall before the rise (an early DIVD), else -1; status are the registers of the read
// line, decimal, as read at the fall.
module logic_bench_top #(
  parameter SCRIPT = "case.txt",
  parameter LOG = "case.log",
  parameter real DTC_OFFSET_PS = 250.0,
  parameter real DTC_STEP_PS = 5.0,
  parameter real TDC_STEP_PS = 7.0,
  parameter real TDC_FAST_PS = 53.9,
  parameter real D_DIV_PS = 150.0
) ();

  localparam RAW_W = 18;
  localparam MAX_CMDS = 16384;
  localparam MAX_READS = 16;
  localparam real T_REF = 20000.0;

  // ---- REF
  reg refck = 1'b0;
  reg ref_held = 1'b0;
  real hold_until = 0.0;
  initial begin : ref_source
    forever begin
      #(T_REF / 2.0);
      if (!ref_held) refck = ~refck;
      else if ($realtime >= hold_until - 1.0) begin
        ref_held = 1'b0;
      end
    end
  end

  // ---- logic and models
  reg         rst_n;
  reg  [4:0]  reg_addr = 5'd0;
  reg  [15:0] reg_wdata = 16'd0;
  reg         reg_we = 1'b0;
  wire [15:0] reg_rdata;
  wire        dco_en, mmd_sync, tdc_zero, tdc_clear, dco, div, divd;
  wire [7:0]  band;
  wire [63:0] fine_t;
  wire [2:0]  mmd_mod;
  wire [9:0]  dtc_code;
  wire [RAW_W-1:0] tdc_raw;

  norsha_logic #(.RAW_W(RAW_W)) u_logic (
    .refck(refck), .rst_n(rst_n), .tdc_raw(tdc_raw), .div(div),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .dco_en(dco_en), .band(band), .fine_t(fine_t), .mmd_mod(mmd_mod), .mmd_sync(mmd_sync),
    .dtc_code(dtc_code), .tdc_zero(tdc_zero), .tdc_clear(tdc_clear)
  );

  dco_model #(.TABLE("dco_table.txt")) u_dco (.en(dco_en), .band(band), .fine_t(fine_t), .out(dco));
  mmd_model #(.D_DIV_PS(D_DIV_PS)) u_mmd (.dco(dco), .mod(mmd_mod), .sync(mmd_sync), .div(div));
  dtc_behav #(.OFFSET_PS(DTC_OFFSET_PS), .STEP_PS(DTC_STEP_PS)) u_dtc (
    .in(div), .code(dtc_code), .out(divd)
  );
  tdc_behav #(.T_SLOW((TDC_FAST_PS + TDC_STEP_PS) / 1000.0), .T_FAST(TDC_FAST_PS / 1000.0)) u_tdc (
    .start(refck), .stop(divd), .zero(tdc_zero), .clear(tdc_clear),
    .early(tdc_raw[RAW_W-1]), .caught(tdc_raw[RAW_W-2]),
    .scnt(tdc_raw[RAW_W-3 -: 5]), .fcnt(tdc_raw[RAW_W-8 -: 5]),
    .stap(tdc_raw[5:3]), .ftap(tdc_raw[2:0])
  );

  // ---- script
  integer cmd_kind [0:MAX_CMDS-1];   // 1 write, 2 drift, 3 drift_at, 4 dco_phase, 5 ref_stop
  integer cmd_cycle [0:MAX_CMDS-1];
  integer cmd_a [0:MAX_CMDS-1];
  real    cmd_x [0:MAX_CMDS-1];
  real    cmd_y [0:MAX_CMDS-1];
  integer cmd_count, end_cycle, read_count;
  reg [4:0] read_addr [0:MAX_READS-1];
  integer state_at [0:MAX_READS-1];
  real    state_ppm [0:MAX_READS-1];
  reg     state_done [0:MAX_READS-1];
  integer state_count;

  task fail(input [8*300-1:0] text);
    begin
      $display("logic_bench_top: %0s", text);
      $finish_and_return(2);
    end
  endtask

  initial begin : load_script
    integer handle, fields, c, a, v, i;
    reg [8*300-1:0] line;
    reg [8*20-1:0] word;
    real x, y;
    cmd_count = 0;
    state_count = 0;
    end_cycle = -1;
    read_count = 0;
    handle = $fopen(SCRIPT, "r");
    if (handle == 0) fail("cannot open the script");
    while (!$feof(handle)) begin
      line = 0;
      if ($fgets(line, handle) != 0) begin
        word = 0;
        fields = $sscanf(line, "%s", word);
        if (fields <= 0 || word == "#" || word == 0) begin
          // blank or comment
        end else if (word == "write") begin
          if ($sscanf(line, "%s %d %h %h", word, c, a, v) != 4) fail({"bad write: ", line});
          cmd_kind[cmd_count] = 1; cmd_cycle[cmd_count] = c; cmd_a[cmd_count] = a;
          cmd_x[cmd_count] = v; cmd_count = cmd_count + 1;
        end else if (word == "read") begin
          // up to MAX_READS hex addresses
          read_count = $sscanf(line, "%s %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h", word,
                               read_addr[0], read_addr[1], read_addr[2], read_addr[3],
                               read_addr[4], read_addr[5], read_addr[6], read_addr[7],
                               read_addr[8], read_addr[9], read_addr[10], read_addr[11],
                               read_addr[12], read_addr[13], read_addr[14], read_addr[15]) - 1;
          if (read_count < 1) fail({"bad read: ", line});
        end else if (word == "drift") begin
          if ($sscanf(line, "%s %d %f %f", word, c, x, y) != 4) fail({"bad drift: ", line});
          cmd_kind[cmd_count] = 2; cmd_cycle[cmd_count] = c; cmd_x[cmd_count] = x;
          cmd_y[cmd_count] = y; cmd_count = cmd_count + 1;
        end else if (word == "drift_at") begin
          if ($sscanf(line, "%s %d %f", word, a, x) != 3) fail({"bad drift_at: ", line});
          if (state_count == MAX_READS) fail("too many drift_at lines");
          state_at[state_count] = a; state_ppm[state_count] = x; state_done[state_count] = 1'b0;
          state_count = state_count + 1;
        end else if (word == "dco_phase") begin
          if ($sscanf(line, "%s %d %f", word, c, x) != 3) fail({"bad dco_phase: ", line});
          cmd_kind[cmd_count] = 4; cmd_cycle[cmd_count] = c; cmd_x[cmd_count] = x;
          cmd_count = cmd_count + 1;
        end else if (word == "ref_stop") begin
          if ($sscanf(line, "%s %d %d", word, c, a) != 3) fail({"bad ref_stop: ", line});
          cmd_kind[cmd_count] = 5; cmd_cycle[cmd_count] = c; cmd_a[cmd_count] = a;
          cmd_count = cmd_count + 1;
        end else if (word == "end") begin
          if ($sscanf(line, "%s %d", word, end_cycle) != 2) fail({"bad end: ", line});
        end else
          fail({"unknown command: ", line});
        if (cmd_count == MAX_CMDS) fail("too many commands");
      end
    end
    $fclose(handle);
    if (end_cycle < 0) fail("no end line");
    if (read_count < 1) fail("no read line");
    // writes keep file order; so must the timed events
    c = -1;
    for (i = 0; i < cmd_count; i = i + 1)
      if (cmd_kind[i] != 1) begin
        if (cmd_cycle[i] < c) fail("timed events out of cycle order");
        c = cmd_cycle[i];
      end
  end

  // ---- reset: low from 1 ps (a real falling edge) for two REF rising edges
  integer cycle = 0, rises = 0;
  initial begin
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
  end
  always @(posedge refck) begin
    rises = rises + 1;
    if (rises == 2) rst_n <= 1'b1;
  end

  // ---- drift
  real drift_now = 0.0, drift_slope = 0.0;

  // ---- edges
  real t_ref_rise = 0.0, t_divd = -1.0, t_ref_fall = 0.0, t_last_divd = -1.0, t_lead = -1.0;
  always @(posedge refck) begin
    t_ref_rise = $realtime;
    t_divd = -1.0;
    t_lead = (t_last_divd > t_ref_fall) ? t_ref_rise - t_last_divd : -1.0;
  end
  always @(negedge refck) t_ref_fall <= $realtime;
  always @(posedge divd) begin
    t_last_divd = $realtime;
    if (t_divd < 0.0) t_divd = $realtime - t_ref_rise;
  end

  // ---- host: writes set up at the rise for the next fall
  integer next_cmd_write, next_event;
  integer state_now;
  initial begin
    next_cmd_write = 0;
    next_event = 0;
  end

  // writes go out in file order, each at its cycle or the first free one after it
  always @(posedge refck) begin : host_write
    reg_we <= 1'b0;
    while (next_cmd_write < cmd_count && cmd_kind[next_cmd_write] != 1)
      next_cmd_write = next_cmd_write + 1;
    if (rst_n === 1'b1 && next_cmd_write < cmd_count && cmd_cycle[next_cmd_write] <= cycle + 1) begin
      reg_addr  <= cmd_a[next_cmd_write];
      reg_wdata <= $rtoi(cmd_x[next_cmd_write]);
      reg_we    <= 1'b1;
      next_cmd_write = next_cmd_write + 1;
    end
  end

  // ---- falls: script events and the log
  integer log_handle;
  initial log_handle = $fopen(LOG, "w");

  always @(negedge refck) begin : at_fall
    integer i, ones, j;
    reg [4:0] keep_addr;
    reg [8*400-1:0] status;
    if (rst_n === 1'b1) begin
      cycle = cycle + 1;
      // status reads: rdata is combinational from the address; a write set up for this fall
      // keeps its address
      keep_addr = reg_addr;
      if (!reg_we) begin
        $fwrite(log_handle, "%0d %0.1f %0.3f %0.4f %0d", cycle, $realtime,
                (t_divd < 0.0) ? -1.0 : t_divd, u_dco.period, band);
        ones = u_dco.ones;
        $fwrite(log_handle, " %0d %0d %0d %0d %0d %0.3f", ones, dtc_code, mmd_sync, dco_en, 12 + mmd_mod,
                t_lead);
        for (j = 0; j < read_count; j = j + 1) begin
          reg_addr = read_addr[j];
          #0;
          $fwrite(log_handle, " %0d", reg_rdata);
          if (read_addr[j] == 5'h10) state_now = reg_rdata;
        end
        reg_addr = keep_addr;
        $fwrite(log_handle, "\n");
      end else begin
        // the address bus carries a write this fall: log the pins, status unchanged marker
        $fwrite(log_handle, "%0d %0.1f %0.3f %0.4f %0d", cycle, $realtime,
                (t_divd < 0.0) ? -1.0 : t_divd, u_dco.period, band);
        ones = u_dco.ones;
        $fwrite(log_handle, " %0d %0d %0d %0d %0d %0.3f", ones, dtc_code, mmd_sync, dco_en, 12 + mmd_mod,
                t_lead);
        for (j = 0; j < read_count; j = j + 1) $fwrite(log_handle, " -");
        $fwrite(log_handle, "\n");
      end
      // drift
      drift_now = drift_now + drift_slope;
      // timed events in file order (their cycles must not fall)
      while (next_event < cmd_count && (cmd_kind[next_event] == 1 || cmd_kind[next_event] == 3))
        next_event = next_event + 1;
      while (next_event < cmd_count && cmd_cycle[next_event] <= cycle) begin
        i = next_event;
        if (cmd_kind[i] == 2) begin
          drift_now = cmd_x[i];
          drift_slope = cmd_y[i];
        end else if (cmd_kind[i] == 4)
          u_dco.shift_phase(cmd_x[i]);
        else if (cmd_kind[i] == 5) begin
          ref_held = 1'b1;
          hold_until = $realtime + cmd_a[i] * T_REF;
        end
        next_event = next_event + 1;
        while (next_event < cmd_count && (cmd_kind[next_event] == 1 || cmd_kind[next_event] == 3))
          next_event = next_event + 1;
      end
      for (i = 0; i < state_count; i = i + 1)
        if (!state_done[i] && state_now == state_at[i]) begin
          drift_now = state_ppm[i];
          state_done[i] = 1'b1;
        end
      u_dco.set_drift(drift_now);
      if (cycle >= end_cycle) begin
        $fclose(log_handle);
        $finish;
      end
    end
  end

endmodule
