// LC DCO as an integrated phase, retuned whenever its band, fine or dither lines move.
`timescale 1ns/1fs

module dco_model (
  input  logic         en,
  input  logic         bias_ready,
  input  logic [4:0]   band,
  input  logic [127:0] fine,
  input  logic [1:0]   dith,
  output real          frequency,  // Hz
  output real          phase,      // DCO cycles at anchor
  output real          anchor,     // ns
  output int           version     // counts retunes
);

  // FITTED PARAMETERS
  real f_band_low    = 2.2054e9;  // band 0, fine_ref units on, no dither
  real f_band_high   = 2.6626e9;  // band 31
  int  band_fit      = 15;        // measured band, with its neighbours
  real f_band_below  = 2.3855e9;
  real f_band_fit    = 2.3992e9;
  real f_band_next   = 2.4137e9;
  real fine_ref      = 64;
  real fine_step     = 205.4e3;   // Hz a unit, measured at f_band_fit
  real dith_step     = 208.1e3;   // Hz a unit, with its sign
  real fast          = 1.0;       // share of a fine or dither step seen at once
  real rail_tau      = 0.0;       // ns, the rest follows with this time constant
  real startup       = 5.6;       // ns from bias to full swing

  // KNOBS
  real step = 0.0;                // relative frequency step

  logic running = 1'b0;
  event refresh;

  // BAND LAW
  // 1/f^2 is piecewise linear in the band code through band 0, the three
  // measured bands and band 31. The fine and dither steps scale as f^3,
  // because each unit adds a fixed capacitance to the tank.
  function automatic real inverse_square(input real frequency_hz);
    return 1.0 / (frequency_hz * frequency_hz);
  endfunction

  function automatic real band_frequency(input int band_code);
    real codes [0:4];
    real values [0:4];
    real position;
    codes[0] = 0;            values[0] = inverse_square(f_band_low);
    codes[1] = band_fit - 1; values[1] = inverse_square(f_band_below);
    codes[2] = band_fit;     values[2] = inverse_square(f_band_fit);
    codes[3] = band_fit + 1; values[3] = inverse_square(f_band_next);
    codes[4] = 31;           values[4] = inverse_square(f_band_high);
    for (int k = 0; k < 4; k++)
      if (band_code <= codes[k + 1] || k == 3) begin
        if (codes[k + 1] == codes[k]) return 1.0 / $sqrt(values[k + 1]);
        position = (band_code - codes[k]) / (codes[k + 1] - codes[k]);
        return 1.0 / $sqrt(values[k] + (values[k + 1] - values[k]) * position);
      end
    return f_band_high;
  endfunction

  function automatic real band_scale(input int band_code);
    return (band_frequency(band_code) / f_band_fit) ** 3;
  endfunction

  function automatic real bank_offset(input int band_code, input int units, input int dither);
    return band_scale(band_code) * (fine_step * (units - fine_ref) + dith_step * dither);
  endfunction

  function automatic real phase_at(input real t);
    return phase + frequency * (t - anchor) * 1e-9;
  endfunction

  // START-UP
  always @(en or bias_ready) begin
    if (!(en && bias_ready)) running = 1'b0;
    else begin
      #(startup);
      if (en && bias_ready) running = 1'b1;
    end
  end

  // PHASE INTEGRATION
  // The fine and dither lines act on the tank through an AC-coupled rail, so
  // part of each step arrives at once and the rest as the rail recharges.
  // The slow part is advanced in ticks of at most a quarter reference cycle,
  // over which the frequency is held.
  real  target_offset = 0.0;   // Hz, bank offset once settled
  real  slow_offset = 0.0;     // Hz, the part that follows the rail
  real  slow_time = 0.0;       // ns, when slow_offset was last advanced
  event tick;

  initial begin
    frequency = 0.0;
    phase     = 0.0;
    anchor    = 0.0;
    version   = 0;
  end

  function automatic bit settling();
    return rail_tau > 0.0 && fast < 1.0 && (slow_offset - target_offset > 1.0 || target_offset - slow_offset > 1.0);
  endfunction

  task automatic retune();
    phase  = phase_at($realtime);
    anchor = $realtime;
    if (rail_tau > 0.0 && fast < 1.0)
      slow_offset = target_offset + (slow_offset - target_offset) * $exp(-($realtime - slow_time) / rail_tau);
    else slow_offset = target_offset;
    slow_time = $realtime;
    frequency = running ? (band_frequency(band) + fast * target_offset + (1.0 - fast) * slow_offset) * (1.0 + step)
                        : 0.0;
    version = version + 1;
  endtask

  always @(band or fine or dith or running or step or refresh) begin
    retune();
    target_offset = bank_offset(band, $countones(fine), $countones(dith));
    if (!running) slow_offset = target_offset;
    retune();
    if (settling()) -> tick;
  end

  always @(tick) begin
    while (settling()) begin
      #(2.5);
      retune();
    end
  end

endmodule
