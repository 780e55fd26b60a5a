// Ring regulator: output against trim code and temperature, settling to each new code.
`timescale 1ns/1fs

module ldo_model (
  input  logic       bias_ready,
  input  logic [5:0] trim,
  input  real        temp_step,  // degC from the corner
  output real        vreg
);

  // FITTED PARAMETERS
  real levels [0:63];       // V a code, ring running
  real vreg_step = 0.0137; // V a code, mean slope
  real tau       = 35.2;   // ns

  // KNOBS
  real vreg_tc = 0.0;      // V/degC

  real target;
  event refresh;

  initial begin
    // levels already loaded from the parameter file are kept
    for (int code = 0; code < 64; code++)
      if (levels[code] == 0.0) levels[code] = 0.8635 + 0.0137 * code;
    vreg   = 0.0;
    target = 0.0;
  end

  always @(bias_ready or trim or temp_step or vreg_tc or refresh)
    target = bias_ready ? levels[trim] + vreg_tc * temp_step : 0.0;

  // SETTLING
  // Eight updates a time constant keep the divider's view of vreg within
  // 12% of a step of the exact exponential.
  initial forever begin
    if (vreg == target) @(target);
    else begin
      #(tau / 8.0);
      vreg = target + (vreg - target) * $exp(-0.125);
      if ((vreg - target) < 1e-5 && (target - vreg) < 1e-5) vreg = target;
    end
  end

endmodule
