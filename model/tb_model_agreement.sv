// Fine-control loop around the model's DCO, dividers and detector, placed and stepped like the transistor in-lock run.
`timescale 1ns/1fs

module tb_model_agreement #(
  parameter int PRESET = 64
);

  logic         start = 1'b0;
  logic         train = 1'b0;          // reset clocks ahead of the placed edges
  logic         placed, reference, clk, rst_n = 1'b1;
  logic         bias_ready = 1'b0, div_reset = 1'b1;
  logic [4:0]   band = 5'd15;
  logic [127:0] fine;
  logic [1:0]   dith, ph;
  logic         d3, fb, bbpd, lock, gear;
  real          frequency, phase, anchor;
  real          vreg;
  int           version;

  // BLOCKS
  ref_model source (.clock(placed), .start);

  dco_model dco (.en(1'b1), .bias_ready, .band, .fine, .dith, .frequency, .phase, .anchor, .version);

  div3_model div3 (.frequency, .phase, .anchor, .version, .vreg, .temp_step(0.0), .d3);

  tspc_model tspc (.d3, .div_reset, .ph, .fb);

  bbpd_model detector (.ref_clk(reference), .fb, .out(bbpd));

  pecsamp_ctrl_loop #(.PRESET(PRESET)) loop (.clk, .rst_n, .bbpd, .fine, .dith, .lock, .gear);

  assign reference = train | placed;
  assign #0.010 clk = ~reference;

  // RUN SETTINGS
  real f_preset = 2.4e9;    // Hz at the preset code, one dither unit on
  real kfine = 190e3;       // Hz a fine unit
  real kdith = 190e3;       // Hz a dither unit
  real start_ps = 30.0;     // fb after ref at the first placed edge
  real step_ps = 30.0;      // later ref edges from step_edge on
  int  step_edge = 10;
  int  edges = 20;
  real place_after = 60.0;  // ns, once the DCO and dividers run steadily
  int  log_file;
  string path;

  initial begin
    int value;
    real number;
    if ($value$plusargs("band=%d", value)) band = value;
    if ($value$plusargs("f_preset_hz=%f", number)) f_preset = number;
    if ($value$plusargs("kfine_hz=%f", number)) kfine = number;
    if ($value$plusargs("kdith_hz=%f", number)) kdith = number;
    if ($value$plusargs("start_ps=%f", number)) start_ps = number;
    if ($value$plusargs("step_ps=%f", number)) step_ps = number;
    if ($value$plusargs("step_edge=%d", value)) step_edge = value;
    if ($value$plusargs("edges=%d", value)) edges = value;
    if (!$value$plusargs("log=%s", path)) $fatal(1, "tb_model_agreement: +log=FILE is needed");
    if (f_preset <= 0.0 || edges < 2 || step_edge < 1 || step_edge >= edges)
      $fatal(1, "tb_model_agreement: f_preset %g Hz, %0d edges, step at edge %0d", f_preset, edges, step_edge);
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "tb_model_agreement: cannot write %s", path);

    // DCO at the tuning run's figures
    // The tuning run counts a dither unit as one code, so the preset code is
    // PRESET - 1 lines with one dither unit on, and the band reference sits
    // one dither step below f_preset.
    dco.band_fit = band;
    dco.f_band_fit = f_preset - kdith;
    dco.fine_ref = PRESET - 1;
    dco.fine_step = kfine;
    dco.dith_step = kdith;
    dco.fast = 1.0;
    dco.rail_tau = 0.0;

    // Ring locked throughout
    div3.mode = 0;
    div3.ratio = 3.0;
    vreg = div3.vreg_fit;
    div3.window_low = 0.5 * f_preset;
    div3.window_high = 2.0 * f_preset;

    // Detector balanced at zero
    detector.offset = 0.0;
    detector.hysteresis = 0.0;
    detector.window = 0.0;
    detector.noise = 0.0;

    source.period = 10.0;
    source.shift = step_ps * 1e-3;
    source.step_edge = step_edge;
    -> dco.refresh;
    -> div3.refresh;
  end

  // RESET
  // two reference pulses clock the logic out of reset while the DCO starts,
  // as in the transistor run, and the placed edges take over later
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 bias_ready = 1'b1;
    #1.0 div_reset = 1'b0;
    #1.0 rst_n = 1'b1;
    repeat (2) begin
      #2.0 train = 1'b1;
      #5.0 train = 1'b0;
      #3.0;
    end
  end

  // PLACEMENT
  // The preset code holds the DCO still, so the fb period read from two
  // edges places the first reference edge start_ps ahead of an fb edge.
  initial begin : place
    real first_fb, second_fb;
    #(place_after);
    @(posedge fb) first_fb = $realtime;
    @(posedge fb) second_fb = $realtime;
    source.first = second_fb + 2.0 * (second_fb - first_fb) - start_ps * 1e-3;
    start = 1'b1;
  end

  initial begin
    #(place_after + 100.0 + 10.0 * edges);
    $fatal(1, "tb_model_agreement: %0d of %0d placed edges after %.1f ns", source.count, edges, $realtime);
  end

  // LOG
  always @(posedge placed) $fdisplay(log_file, "r %.6f", $realtime);
  always @(posedge fb) if (start) $fdisplay(log_file, "f %.6f", $realtime);

  // the code each edge sets, read where the logic has updated the lines
  always @(posedge placed) begin
    #7.5;
    $fdisplay(log_file, "c %.6f %0d", $realtime, $countones(fine) + $countones(dith));
    if (source.count == edges) begin
      $fdisplay(log_file, "end");
      $fclose(log_file);
      $finish;
    end
  end

endmodule
