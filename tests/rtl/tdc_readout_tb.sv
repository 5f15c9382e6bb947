`timescale 1ns / 1ps

// Self-checking bench of tdc_readout: drives the raw words, trim requests and guard enables of a
// vector file (+vectors=PATH), one reference cycle each, and checks every output against the
// file. A word is set up 5 ns before the REFCK fall that registers it; the code and its flags
// are read in the low half after that fall, 1 ns before the rise that takes them, as the loop
// filter does.
module tdc_readout_tb;
  localparam int RAW_W = 18;
  localparam int CODE_W = 11;

  logic clk = 1'b1, rst_n = 1'b0, trim_req = 1'b0, guard_en = 1'b0;
  logic [RAW_W-1:0] raw = '0;
  logic [31:0] weights;
  logic tdc_zero, tdc_clear, code_valid, saturated, unshaped, trim_busy, held, guard_hit;
  logic signed [CODE_W-1:0] code;
  logic [15:0] trim_now;

  tdc_readout #(.RAW_W(RAW_W), .WEIGHTS_W(32), .CODE_W(CODE_W)) dut (
    .clk, .rst_n, .raw, .weights, .trim_req, .trim_load(1'b0), .trim_value(16'd0), .guard_en,
    .trim_now, .tdc_zero, .tdc_clear, .code, .code_valid, .saturated, .unshaped, .held,
    .guard_hit, .trim_busy
  );

  always #10 clk = ~clk;

  initial begin
    string path, line;
    int fd, vectors, misses, got;
    int w_raw, w_ctl, w_code, w_valid, w_sat, w_unshaped, w_clear, w_zero, w_busy;
    int w_held, w_hit;
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "tdc_readout_tb: no +vectors=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tdc_readout_tb: cannot open %s", path);
    weights = 'x;
    vectors = 0;
    misses = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2) continue;
      if (line.substr(0, 12) == "# weights_hex") begin
        got = $sscanf(line, "# weights_hex %h", weights);
        continue;
      end
      if (line[0] == "#") continue;
      // ctl: bit 0 trim_req, bit 1 guard_en
      got = $sscanf(line, "%h %d %d %d %d %d %d %d %d %d %d", w_raw, w_ctl, w_code,
                    w_valid, w_sat, w_unshaped, w_clear, w_zero, w_busy, w_held, w_hit);
      if (got != 11) $fatal(1, "tdc_readout_tb: unparsed line: %s", line);
      if ($isunknown(weights)) $fatal(1, "tdc_readout_tb: no weights line before the vectors");
      @(posedge clk);
      #5;
      rst_n = 1'b1;
      raw = RAW_W'(w_raw);
      trim_req = w_ctl[0];
      guard_en = w_ctl[1];
      @(negedge clk);
      #9;
      if (code !== CODE_W'(w_code) || code_valid !== w_valid[0] || saturated !== w_sat[0]
          || unshaped !== w_unshaped[0] || tdc_clear !== w_clear[0] || tdc_zero !== w_zero[0]
          || trim_busy !== w_busy[0] || held !== w_held[0] || guard_hit !== w_hit[0]) begin
        misses++;
        $display({"MISS vector %0d raw %h: code %0d/%0d valid %b/%0d sat %b/%0d unshaped %b/%0d ",
                  "clear %b/%0d zero %b/%0d busy %b/%0d held %b/%0d hit %b/%0d"},
                 vectors, raw, code, w_code, code_valid, w_valid, saturated, w_sat, unshaped,
                 w_unshaped, tdc_clear, w_clear, tdc_zero, w_zero, trim_busy, w_busy, held, w_held,
                 guard_hit, w_hit);
      end
      vectors++;
    end
    $fclose(fd);
    if (vectors == 0) $fatal(1, "tdc_readout_tb: no vectors in %s", path);
    if (misses != 0) $fatal(1, "tdc_readout_tb: %0d of %0d vectors missed", misses, vectors);
    $display("tdc_readout_tb: %0d vectors, all match", vectors);
    $finish;
  end
endmodule
