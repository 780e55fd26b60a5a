// Model around the fine-control loop (pecsamp_ctrl_loop) at fixed band and trim, logging every edge.
`timescale 1ns/1fs

module tb_model_loop;

  logic         start = 1'b0;
  logic         reference, clk, rst_n = 1'b1;
  logic         armed = 1'b0;    // logging starts at the reset release
  logic         en = 1'b1, div_reset = 1'b1;
  logic [4:0]   band = 5'd15;
  logic [5:0]   trim = 6'd22;
  logic [127:0] fine;
  logic [1:0]   dith, ph;
  logic         bbpd, fb, lock, gear;

  ref_model source (.clock(reference), .start);

  pecsamp_model model (
    .en, .\ref (reference), .band, .fine, .dith, .trim, .div_reset, .bbpd_out(bbpd), .ph, .fb
  );

  pecsamp_ctrl_loop loop (.clk, .rst_n, .bbpd, .fine, .dith, .lock, .gear);

  // the logic runs on the inverted reference
  assign #0.010 clk = ~reference;

  // RUN SETTINGS
  int  cycles = 2000;       // reference cycles
  int  release_cycle = 40;  // dividers and logic leave reset
  int  log_file;
  string path;

  initial begin
    int value;
    real number;
    if ($value$plusargs("band=%d", value)) band = value;
    if ($value$plusargs("trim=%d", value)) trim = value;
    if ($value$plusargs("cycles=%d", value)) cycles = value;
    if ($value$plusargs("release=%d", value)) release_cycle = value;
    if ($value$plusargs("pm_amplitude_ps=%f", number)) source.pm_amplitude = number * 1e-3;
    if ($value$plusargs("pm_frequency_hz=%f", number)) source.pm_frequency = number;
    if ($value$plusargs("shift_ps=%f", number)) source.shift = number * 1e-3;
    if ($value$plusargs("step_edge=%d", value)) source.step_edge = value;
    if ($value$plusargs("first_ns=%f", number)) source.first = number;
    if (!$value$plusargs("log=%s", path)) $fatal(1, "tb_model_loop: +log=FILE is needed");
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "tb_model_loop: cannot write %s", path);
    start = 1'b1;
  end

  // RESET
  // an edge on rst_n, because the logic resets asynchronously
  initial #0.5 rst_n = 1'b0;

  always @(posedge reference) begin
    if (source.count == release_cycle) div_reset <= 1'b0;
    if (source.count == release_cycle + 1) begin
      rst_n <= 1'b1;
      armed <= 1'b1;
    end
    if (source.count > cycles) begin
      $fclose(log_file);
      $finish;
    end
  end

  // LOG
  always @(posedge reference) $fdisplay(log_file, "r %.6f", $realtime);
  always @(posedge fb) $fdisplay(log_file, "f %.6f", $realtime);
  always @(posedge clk) if (armed)
    $fdisplay(log_file, "c %.6f %b %0d %b %0d %0d 0", $realtime, bbpd, gear ? 2 : 0, lock, $countones(fine), $countones(dith));

endmodule
