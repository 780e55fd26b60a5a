// Fitted model around the fine-control loop, placed and stepped like the transistor in-lock run.
`timescale 1ns/1fs

module tb_model_agreement #(
  parameter int PRESET = 64
);

  logic         start = 1'b0;
  logic         train = 1'b0;          // reset clocks ahead of the placed edges
  logic         placed, reference, clk, rst_n = 1'b1;
  logic         div_reset = 1'b1;
  logic [4:0]   band = 5'd15;
  logic [5:0]   trim = 6'd27;
  logic [127:0] fine;
  logic [1:0]   dith, ph;
  logic         detected, bbpd, fb, lock, gear;
  logic [7:0]   pipeline = '0;

  // BLOCKS
  ref_model source (.clock(placed), .start);

  pecsamp_model model (
    .en(1'b1), .\ref (reference), .band, .fine, .dith, .trim, .div_reset, .bbpd_out(detected), .ph, .fb
  );

  pecsamp_ctrl_loop #(.PRESET(PRESET)) loop (.clk, .rst_n, .bbpd, .fine, .dith, .lock, .gear);

  assign reference = train | placed;
  assign #0.010 clk = ~reference;

  // EXTRA LATENCY
  // Cycles of delay between the detector and the logic, 0 in the product
  // comparison. Only the make target that shows what the figure catches sets it.
  int extra_latency = 0;

  always @(posedge clk) pipeline <= {pipeline[6:0], detected};

  assign bbpd = (extra_latency == 0) ? detected : pipeline[extra_latency - 1];

  // RUN SETTINGS
  real f_preset = 2.4e9;    // Hz, the transistor DCO at the preset code
  real start_ps = 30.0;     // fb after ref at the first placed edge, against the model's balance point
  real step_ps = 30.0;      // later ref edges from step_edge on
  int  step_edge = 10;
  int  edges = 20;
  real place_after = 400.0; // ns, once regulator, DCO and ring have settled
  real lock_settle = 100.0; // ns after the DCO is set
  int  log_file;
  string path;

  initial begin
    int value;
    real number;
    if ($value$plusargs("band=%d", value)) band = value;
    if ($value$plusargs("trim=%d", value)) trim = value;
    if ($value$plusargs("f_preset_hz=%f", number)) f_preset = number;
    if ($value$plusargs("start_ps=%f", number)) start_ps = number;
    if ($value$plusargs("step_ps=%f", number)) step_ps = number;
    if ($value$plusargs("step_edge=%d", value)) step_edge = value;
    if ($value$plusargs("edges=%d", value)) edges = value;
    if ($value$plusargs("extra_latency=%d", value)) extra_latency = value;
    if ($value$plusargs("div_lag_ps_per_mhz=%f", number)) model.div3.lag_per_mhz = number;
    if ($value$plusargs("div_lag_tau_ns=%f", number)) model.div3.lag_tau = number;
    if (!$value$plusargs("log=%s", path)) $fatal(1, "tb_model_agreement: +log=FILE is needed");
    if (f_preset <= 0.0 || edges < 2 || step_edge < 1 || step_edge >= edges || extra_latency < 0 || extra_latency > 8)
      $fatal(1, "tb_model_agreement: f_preset %g Hz, %0d edges, step at edge %0d, %0d cycles of extra latency",
             f_preset, edges, step_edge, extra_latency);
    if (model.div3.lag_tau < 0.0)
      $fatal(1, "tb_model_agreement: lock phase time constant %g ns", model.div3.lag_tau);
    log_file = $fopen(path, "w");
    if (log_file == 0) $fatal(1, "tb_model_agreement: cannot write %s", path);
    source.period = 10.0;
    source.shift = step_ps * 1e-3;
    source.step_edge = step_edge;
  end

  // RESET
  // two reference pulses clock the logic out of reset, as in the transistor
  // run, and the placed edges take over later
  initial begin
    #0.5 rst_n = 1'b0;
    #1.5 div_reset = 1'b0;
    #1.0 rst_n = 1'b1;
    repeat (2) begin
      #2.0 train = 1'b1;
      #5.0 train = 1'b0;
      #3.0;
    end
  end

  // PLACEMENT
  // The DCO is set to the transistor run's frequency at the preset code,
  // which the logic holds until the first placed edge. The fb period read
  // from two edges then places that edge start_ps ahead of an fb edge, past
  // the model detector's balance point.
  initial begin : place
    real first_fb, second_fb;
    #(place_after);
    if (model.dco.frequency <= 0.0) $fatal(1, "tb_model_agreement: the DCO is not running at %.1f ns", $realtime);
    model.dco.step = f_preset / model.dco.frequency * (1.0 + model.dco.step) - 1.0;
    // the ring's lock phase follows the new frequency, so the period is read once it has settled
    #(lock_settle);
    @(posedge fb) first_fb = $realtime;
    @(posedge fb) second_fb = $realtime;
    source.first = second_fb + 2.0 * (second_fb - first_fb) - start_ps * 1e-3 - model.bbpd.offset;
    start = 1'b1;
  end

  initial begin
    #(place_after + lock_settle + 100.0 + 10.0 * edges);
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
