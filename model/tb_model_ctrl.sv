// Model around the whole controller: cold start, then relocks after scheduled DCO steps and reference phase steps, then a temperature step.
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
  localparam int MOST = 256;
  int  relocks = 0;           // scheduled steps after the cold start
  real steps [0:MOST-1];      // DCO step in force after each, relative
  real shifts [0:MOST-1];     // reference moved by this fraction of a period at each
  int  hold = 300;            // cycles in tracking before the next step
  int  timeout = 6000;        // cycles a relock may take
  int  cold_timeout = 30000;  // cycles the cold start may take, POWER.power_wait included
  real temperature = 0.0;     // degC from the corner after the last relock, none when 0
  int  watch = 2000;          // cycles after the temperature step before the wait for tracking
  int  log_file;
  string path;

  // SCHEDULE
  // One step a line, the DCO step and the reference shift in periods. A
  // blank line or one starting with # is skipped, and anything else stops
  // the run.
  task automatic read_schedule(input string name);
    string line, first, rest;
    real step, shift;
    int fd, got, number;
    fd = $fopen(name, "r");
    if (fd == 0) $fatal(1, "tb_model_ctrl: cannot open %s", name);
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      got = $sscanf(line, "%s", first);
      if (got <= 0 || first.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%f %f %s", step, shift, rest);
      if (got != 2) $fatal(1, "tb_model_ctrl: %s line %0d is not a step and a shift", name, number);
      if (relocks == MOST) $fatal(1, "tb_model_ctrl: %s holds more than %0d steps", name, MOST);
      if (shift < 0.0 || shift >= 1.0) $fatal(1, "tb_model_ctrl: %s line %0d: shift outside [0, 1)", name, number);
      steps[relocks] = step;
      shifts[relocks] = shift;
      relocks++;
    end
    $fclose(fd);
  endtask

  initial begin
    int value;
    real number;
    string name;
    if ($value$plusargs("schedule=%s", name)) read_schedule(name);
    if ($value$plusargs("hold=%d", value)) hold = value;
    if ($value$plusargs("timeout=%d", value)) timeout = value;
    if ($value$plusargs("cold_timeout=%d", value)) cold_timeout = value;
    if ($value$plusargs("temperature=%f", number)) temperature = number;
    if ($value$plusargs("watch=%d", value)) watch = value;
    if (!$value$plusargs("log=%s", path)) $fatal(1, "tb_model_ctrl: +log=FILE is needed");
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "tb_model_ctrl: cannot write %s", path);
    source.step_edge = 0;
    start = 1'b1;
  end

  // SEQUENCE
  // Each step sets the DCO step and moves every later reference edge by a
  // fraction of a period, so the relock starts from that phase error.
  initial begin : relock_sequence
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
      model.dco.step = steps[k];
      source.shift = source.shift + source.period * shifts[k];
      $fdisplay(log_file, "s %.6f %0d %.9g %.9g", $realtime, k, model.dco.step, source.period * shifts[k]);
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
