// StrongARM bang-bang detector: samples fb at an offset after ref, with hysteresis and a metastable window.
`timescale 1ns/1fs

module bbpd_model (
  input  logic ref_clk,
  input  logic fb,
  output logic out
);

  // FITTED PARAMETERS
  real offset     = 0.0360;   // ns, fb after ref at the balance point
  real hysteresis = 0.0;      // ns, flip point after a 1 less that after a 0
  real window     = 0.0002;   // ns, full width where the decision is random
  real delay      = 0.446;    // ns, ref rising to a settled out

  // KNOBS
  real noise = 0.0;           // ns rms on the sampling instant
  int  random_state = 1;      // seed of the decision and noise generator

  real transitions [0:3];
  logic levels [0:3];

  initial begin
    out = 1'b0;
    for (int k = 0; k < 4; k++) begin
      transitions[k] = -1e9;
      levels[k] = 1'b0;
    end
  end

  always @(fb) begin
    for (int k = 3; k > 0; k--) begin
      transitions[k] = transitions[k - 1];
      levels[k] = levels[k - 1];
    end
    transitions[0] = $realtime;
    levels[0] = fb;
  end

  // DECISION
  // The decision is taken once the sampling instant has passed, from the
  // recorded fb transitions, so the ref edge and the fb edge may come in
  // either order within the same time step.
  always @(posedge ref_clk) begin : decide
    real sample, distance, nearest;
    logic level;
    sample = $realtime + offset + (out ? hysteresis / 2.0 : -hysteresis / 2.0);
    if (noise > 0.0) sample = sample + noise * $dist_normal(random_state, 0, 1000) / 1000.0;
    #(delay);
    level = !levels[3];
    nearest = 1e9;
    for (int k = 3; k >= 0; k--) begin
      if (transitions[k] <= sample) level = levels[k];
      distance = (transitions[k] > sample) ? transitions[k] - sample : sample - transitions[k];
      if (distance < nearest) nearest = distance;
    end
    if (nearest < window / 2.0) level = $dist_uniform(random_state, 0, 1);
    out = level;
  end

endmodule
