// Proportional-integral filter on the bang-bang decision, one update a reference cycle.
`timescale 1ns/1ps

module pi_filter #(
  parameter int FRAC = 12
) (
  input  logic            clk,
  input  logic            load,       // holds the integral at preset
  input  logic [7:0]      preset,     // 1 to 128
  input  logic [1:0]      gear,       // 0 acquisition, 1 intermediate, 2 tracking
  input  logic            bbpd,       // 1 when fb leads ref
  input  logic [7+FRAC:0] mean,       // integral to restart from at a gear shift
  output logic [6:0]      code,       // thermometer code for this edge
  output logic [FRAC:0]   residue,    // dither input for this edge, 0 to 2
  output logic [7+FRAC:0] effective,  // code + residue
  output logic [7+FRAC:0] integral
);

  // FINE CODE SPLIT
  // The DCO sees the thermometer count plus the dither count. The thermometer
  // holds a base that follows the integral with hysteresis, so that the
  // remainder (integral - base) stays between 1/4 and 7/4 and the base moves
  // only after the integral has drifted by at least half a step. The sigma-delta
  // carries the remainder plus the fractional proportional term (±1/16 in
  // tracking), which stays inside the two dither units' range of 0 to 2. The
  // integer proportional terms (±8 in acquisition, ±1 in the intermediate
  // gear) are added to the thermometer, because ±1 on the remainder would
  // leave that range. The mean effective code is then integral + proportional
  // term in every gear, except where the base plus the integer term runs past
  // the bank's ends.

  localparam int W = 10 + FRAC;
  localparam logic signed [W-1:0] ONE      = W'(1) <<< FRAC;
  localparam logic signed [W-1:0] KI_ACQ   = ONE >>> 2;
  localparam logic signed [W-1:0] KI_MID   = ONE >>> 5;
  localparam logic signed [W-1:0] KI_TRACK = ONE >>> 10;
  localparam logic signed [W-1:0] KP_TRACK = ONE >>> 4;
  localparam int                  KP_ACQ   = 8;
  localparam int                  KP_MID   = 1;

  localparam logic [1:0] ACQUISITION  = 2'd0;
  localparam logic [1:0] INTERMEDIATE = 2'd1;
  localparam logic [1:0] TRACKING     = 2'd2;
  localparam logic signed [W-1:0] LOW      = ONE;
  localparam logic signed [W-1:0] HIGH     = ONE <<< 7;

  logic signed [W-1:0] integral_q, integral_d, sum, step_integral, restart, preset_fixed;
  logic signed [W-1:0] remainder_q, remainder_d;
  logic [6:0]          base_q, base_d;
  logic signed [8:0]   code_sum, step_code;
  logic [FRAC:0]       step_track;
  logic [1:0]          gear_q;
  logic                shift, tracking;

  initial assert (FRAC >= 10) else $fatal(1, "pi_filter needs FRAC >= 10");

  // INTEGRAL PATH
  // At each gear shift the integral restarts from the mean effective code of
  // the last lock windows. The integral alone swings by a step in the
  // acquisition limit cycle, and the tracking gear's 1/16-step proportional
  // term cannot hold more than 1/16 step of frequency error.
  assign shift    = (gear != gear_q) && !load;
  assign tracking = (gear == TRACKING);

  always_comb begin
    preset_fixed = W'(preset) <<< FRAC;
    if (preset_fixed < LOW)  preset_fixed = LOW;
    if (preset_fixed > HIGH) preset_fixed = HIGH;

    restart = W'(mean);
    if (restart < LOW)  restart = LOW;
    if (restart > HIGH) restart = HIGH;

    case (gear)
      ACQUISITION:  step_integral = KI_ACQ;
      INTERMEDIATE: step_integral = KI_MID;
      default:      step_integral = KI_TRACK;
    endcase
    sum = bbpd ? integral_q - step_integral : integral_q + step_integral;

    if (load)            integral_d = preset_fixed;
    else if (shift)      integral_d = restart;
    else if (sum < LOW)  integral_d = LOW;
    else if (sum > HIGH) integral_d = HIGH;
    else                 integral_d = sum;
  end

  // THERMOMETER BASE
  always_comb begin
    remainder_q = integral_d - (W'(base_q) <<< FRAC);
    base_d = base_q;
    if (load || shift)                    base_d = 7'(((integral_d + ONE / 2) >>> FRAC) - 1);
    else if (remainder_q > (ONE * 7) / 4) base_d = base_q + 7'd1;
    else if (remainder_q < ONE / 4)       base_d = base_q - 7'd1;
    remainder_d = integral_d - (W'(base_d) <<< FRAC);
  end

  // PROPORTIONAL PATH
  assign step_track = KP_TRACK[FRAC:0];
  assign residue    = (load || !tracking) ? remainder_d[FRAC:0]
                    : bbpd ? remainder_d[FRAC:0] - step_track : remainder_d[FRAC:0] + step_track;

  always_comb begin
    step_code = (load || tracking) ? 9'sd0 : (gear == INTERMEDIATE) ? 9'(KP_MID) : 9'(KP_ACQ);
    code_sum  = bbpd ? {2'b00, base_d} - step_code : {2'b00, base_d} + step_code;
  end

  assign code      = (code_sum < 0) ? 7'd0 : (code_sum > 127) ? 7'd127 : code_sum[6:0];
  assign effective = ((8 + FRAC)'(code) << FRAC) + (8 + FRAC)'(residue);

  always_ff @(posedge clk) begin
    integral_q <= integral_d;
    base_q     <= base_d;
    gear_q     <= load ? ACQUISITION : gear;
  end

  assign integral = integral_q[7+FRAC:0];

  // CHECKS
  always @(posedge clk) if (load === 1'b0) begin
    assert (integral_q >= LOW && integral_q <= HIGH)
      else $error("integral out of range");
    assert (remainder_d >= ONE / 4 && remainder_d <= (ONE * 7) / 4)
      else $error("thermometer base lost the integral");
    assert (gear != 2'd3) else $error("gear state 3");
  end

endmodule
