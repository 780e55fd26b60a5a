// Model around the whole controller: cold start, then relocks after DCO frequency steps at spread reference phases or a temperature step.
`timescale 1ns/1fs

module tb_model_ctrl;

  logic         start = 1'b0;
  logic         reference, clk, rst_n = 1'b1;
  logic         armed = 1'b0;    // logging starts at the reset release
  logic         en, div_reset, bbpd, fb, lock, irq;
  logic [4:0]   band;
  logic [5:0]   trim;
  logic [127:0] fine;
  logic [1:0]   dith, ph, gear;
  logic [3:0]   state;
  logic [31:0]  prdata;
  logic         pready, pslverr;

  ref_model source (.clock(reference), .start);

  pecsamp_model model (
    .en, .\ref (reference), .band, .fine, .dith, .trim, .div_reset, .bbpd_out(bbpd), .ph, .fb
  );

  pecsamp_ctrl ctrl (
    .clk, .rst_n, .bbpd, .fb, .ph, .en, .div_reset, .band, .fine, .dith, .trim,
    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'd0), .pwdata(32'd0),
    .prdata, .pready, .pslverr, .lock, .irq, .gear, .state
  );

  assign #0.010 clk = ~reference;

  // RUN SETTINGS
  int  relocks = 16;          // frequency steps after the cold start
  int  phases = 16;           // reference phase positions spread over a period
  int  hold = 300;            // cycles in tracking before the next step
  int  timeout = 6000;        // cycles a relock may take
  int  cold_timeout = 30000;  // cycles the cold start may take, POWER.power_wait included
  real size = 0.01;           // relative DCO step
  real temperature = 0.0;     // degC from the corner after the last relock, none when 0
  int  watch = 2000;          // cycles after the temperature step before the wait for tracking
  int  log_file;
  string path;

  initial begin
    int value;
    real number;
    if ($value$plusargs("relocks=%d", value)) relocks = value;
    if ($value$plusargs("phases=%d", value)) phases = value;
    if ($value$plusargs("hold=%d", value)) hold = value;
    if ($value$plusargs("timeout=%d", value)) timeout = value;
    if ($value$plusargs("cold_timeout=%d", value)) cold_timeout = value;
    if ($value$plusargs("size=%f", number)) size = number;
    if ($value$plusargs("temperature=%f", number)) temperature = number;
    if ($value$plusargs("watch=%d", value)) watch = value;
    if (!$value$plusargs("log=%s", path)) $fatal(1, "tb_model_ctrl: +log=FILE is needed");
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "tb_model_ctrl: cannot write %s", path);
    source.step_edge = 0;
    start = 1'b1;
  end

  // SEQUENCE
  // The steps go +1%, back, -1%, back, so every relock starts from a 1%
  // error, half of them in each direction. Each step also moves the
  // reference by the next fraction of a period.
  initial begin : steps
    int waited;
    // an edge on rst_n, because the fb-domain counter resets asynchronously
    #0.5 rst_n = 1'b0;
    repeat (4) @(posedge reference);
    rst_n = 1'b1;
    armed = 1'b1;
    for (int k = 0; k <= relocks; k++) begin
      // A step is first seen as a loss of lock, which takes some cycles, so
      // the wait for the relock starts once the sequencer has left tracking.
      waited = 0;
      if (k > 0)
        while (waited < timeout && state == 4'd9) begin
          @(posedge reference);
          waited++;
        end
      waited = 0;
      while (waited < (k == 0 ? cold_timeout : timeout) && !(lock && state == 4'd9 && gear == 2'd2)) begin
        @(posedge reference);
        waited++;
      end
      if (!(lock && state == 4'd9)) $fdisplay(log_file, "t %.6f %0d", $realtime, k);
      // relocks mean nothing after a cold start that never locked
      if (k == 0 && !(lock && state == 4'd9)) break;
      repeat (hold) @(posedge reference);
      if (k == relocks) break;
      @(negedge reference);
      model.dco.step = (k % 4 == 0) ? size : (k % 4 == 2) ? -size : 0.0;
      source.shift = source.period * ((k + 1) % phases) / phases;
      $fdisplay(log_file, "s %.6f %0d %g %g", $realtime, k, model.dco.step, source.shift);
    end

    // TEMPERATURE STEP
    // A ring that stays inside its window never leaves tracking, so the wait
    // for tracking starts after a watch of fixed length.
    if (temperature != 0.0 && lock && state == 4'd9) begin
      @(negedge reference);
      model.temp_step = temperature;
      $fdisplay(log_file, "d %.6f %g", $realtime, temperature);
      repeat (watch) @(posedge reference);
      waited = 0;
      while (waited < cold_timeout && !(lock && state == 4'd9 && gear == 2'd2)) begin
        @(posedge reference);
        waited++;
      end
      if (!(lock && state == 4'd9)) $fdisplay(log_file, "t %.6f %0d", $realtime, relocks + 1);
      repeat (hold) @(posedge reference);
    end
    $fclose(log_file);
    $finish;
  end

  // LOG
  always @(posedge reference) $fdisplay(log_file, "r %.6f", $realtime);
  always @(posedge fb) $fdisplay(log_file, "f %.6f", $realtime);
  always @(trim or armed) if (armed) $fdisplay(log_file, "m %.6f %0d", $realtime, trim);
  always @(posedge clk) if (armed)
    $fdisplay(log_file, "c %.6f %b %0d %b %0d %0d %0d", $realtime, bbpd, gear, lock, $countones(fine), $countones(dith), state);

endmodule
