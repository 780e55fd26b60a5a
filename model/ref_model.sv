// Reference clock for the model benches, with phase steps, a frequency offset and sinusoidal phase modulation.
`timescale 1ns/1fs

module ref_model (
  output logic clock,
  input  logic start   // knobs are read once this rises
);

  // KNOBS
  real period       = 10.0;   // ns
  real first        = 1.0;    // ns, first rising edge
  real shift        = 0.0;    // ns, added to every edge from step_edge on
  int  step_edge    = -1;
  real pm_amplitude = 0.0;    // ns
  real pm_frequency = 0.0;    // Hz
  real jitter       = 0.0;    // ns rms, seeded
  int  seed         = 2;

  int  count = 0;             // rising edges so far
  real nominal;               // ns, edge time without modulation
  real edge_time;             // ns, last rising edge as placed
  int  random_state;

  initial begin
    clock = 1'b0;
    wait (start);
    random_state = seed;
    nominal = first;
    forever begin
      edge_time = nominal
                + ((step_edge >= 0 && count >= step_edge) ? shift : 0.0)
                + pm_amplitude * $sin(2.0 * 3.14159265358979 * pm_frequency * nominal * 1e-9)
                + ((jitter > 0.0) ? jitter * $dist_normal(random_state, 0, 1000) / 1000.0 : 0.0);
      if (edge_time > $realtime) #(edge_time - $realtime);
      clock = 1'b1;
      count = count + 1;
      #(period / 2.0);
      clock = 1'b0;
      nominal = nominal + period;
    end
  end

endmodule
