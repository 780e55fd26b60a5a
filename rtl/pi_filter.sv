// Proportional-integral filter on the bang-bang decision, one update a reference cycle.
`timescale 1ns/1ps

module pi_filter #(
  parameter int FRAC = 12
) (
  input  logic                 clk,
  input  logic                 load,          // holds the integral at preset
  input  logic [7:0]           preset,        // 1 to 128
  input  logic [1:0]           gear,          // 0 acquisition, 1 intermediate, 2 tracking
  input  logic                 bbpd,          // 1 when fb leads ref
  input  logic [7+FRAC:0]      mean,          // integral to restart from at a gear shift
  output logic [6:0]           code_slow,     // thermometer code for this edge if bbpd is 0
  output logic [6:0]           code_fast,     // and if it is 1
  output logic [127:0]         lines_slow,    // the two codes as thermometer lines
  output logic [127:0]         lines_fast,
  output logic [3:0][FRAC+1:0] first_slow,    // dither input for this edge, 0 to 2, as four cases
  output logic [3:0][FRAC+1:0] second_slow,   // of two terms each
  output logic [3:0]           choice_slow,   // one-hot
  output logic signed [1:0]    units_slow,    // whole steps added to the chosen case
  output logic [3:0][FRAC+1:0] first_fast,
  output logic [3:0][FRAC+1:0] second_fast,
  output logic [3:0]           choice_fast,
  output logic signed [1:0]    units_fast,
  output logic [7+FRAC:0]      effective,     // code + residue taken at the last edge
  output logic [7+FRAC:0]      integral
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
  // leave that range.
  //
  // The detector settles 7 ns after this clock edge, so both outcomes are
  // computed from registers and bbpd only selects between them at the flops.

  localparam int R = FRAC + 2;  // remainder and residue width, 0 to 4 steps
  localparam int I = FRAC + 8;  // integral width, 0 to 255 steps

  localparam logic [R-1:0] ONE      = R'(1) << FRAC;
  localparam logic [R-1:0] KI_ACQ   = ONE >> 2;
  localparam logic [R-1:0] KI_MID   = ONE >> 5;
  localparam logic [R-1:0] KI_TRACK = ONE >> 10;
  localparam logic [R-1:0] KP_TRACK = ONE >> 4;
  localparam logic [R-1:0] QUARTER  = ONE >> 2;
  localparam logic [R-1:0] TOP      = ONE + (ONE >> 1) + (ONE >> 2);  // 7/4
  localparam int           KP_ACQ   = 8;
  localparam int           KP_MID   = 1;

  localparam logic [1:0] ACQUISITION  = 2'd0;
  localparam logic [1:0] INTERMEDIATE = 2'd1;
  localparam logic [1:0] TRACKING     = 2'd2;
  localparam logic [I-1:0] LOW  = I'(1) << FRAC;
  localparam logic [I-1:0] HIGH = I'(128) << FRAC;

  // STATE
  // The integral is held as the thermometer base plus a remainder of 1/4 to
  // 7/4, so no cycle adds across the whole integral. A clamped integral sits
  // at base 0 or 127 with a remainder of one step.
  logic [6:0]      base_q;
  logic [R-1:0]    remainder_q;
  logic [1:0]      gear_q;
  logic [6:0]      code_q;
  logic [R-1:0]    residue_q;
  logic [I-1:0]    integral_q;
  logic            shift;
  logic [R-1:0]    step_integral, step_total, proportional, proportional_restart;
  logic signed [8:0] step_code, step_code_restart;

  assign integral_q = {1'b0, base_q, {FRAC{1'b0}}} + I'(remainder_q);
  assign shift      = (gear != gear_q) && !load;

  // GAINS
  // Outside a shift the gear equals gear_q, so the gains come from a
  // register loaded with gear_q. A shift moves exactly one gear up, which
  // sets the gains that the restart needs.
  typedef struct packed {
    logic [R-1:0]      step_integral, proportional, step_total, proportional_restart;
    logic signed [8:0] step_code, step_code_restart;
  } gains_t;

  function automatic gains_t gains_of(input logic [1:0] value);
    gains_t g;
    case (value)
      ACQUISITION: begin
        g.step_integral        = KI_ACQ;
        g.proportional         = '0;
        g.step_code            = 9'(KP_ACQ);
        g.proportional_restart = '0;
        g.step_code_restart    = 9'(KP_MID);
      end
      INTERMEDIATE: begin
        g.step_integral        = KI_MID;
        g.proportional         = '0;
        g.step_code            = 9'(KP_MID);
        g.proportional_restart = KP_TRACK;
        g.step_code_restart    = 9'sd0;
      end
      default: begin
        g.step_integral        = KI_TRACK;
        g.proportional         = KP_TRACK;
        g.step_code            = 9'sd0;
        g.proportional_restart = KP_TRACK;
        g.step_code_restart    = 9'sd0;
      end
    endcase
    g.step_total = g.step_integral + g.proportional;
    return g;
  endfunction

  gains_t gains;

  always_ff @(posedge clk) gains <= gains_of(load ? ACQUISITION : gear);

  assign step_integral        = gains.step_integral;
  assign proportional         = gains.proportional;
  assign step_total           = gains.step_total;
  assign proportional_restart = gains.proportional_restart;
  assign step_code            = gains.step_code;
  assign step_code_restart    = gains.step_code_restart;

  // RESTART AND PRESET VALUES
  // These are formed a cycle ahead from inputs that hold still while they
  // are needed: the preset through the whole of load, and both span means
  // from ready until the shift. At each gear shift the integral restarts
  // from the mean effective code of the last lock windows, because the
  // integral alone swings by a step in the acquisition limit cycle.
  function automatic logic [6+R:0] split(input logic [I-1:0] value);
    logic [I-1:0] bounded;
    logic [6:0]   base;
    bounded = (value < LOW) ? LOW : (value > HIGH) ? HIGH : value;
    base    = 7'(((bounded + (I'(1) << (FRAC - 1))) >> FRAC) - 1);
    return {base, R'(bounded - {1'b0, base, {FRAC{1'b0}}})};
  endfunction

  logic [6:0]   preset_base, mean_base, latest_base, restart_base;
  logic [R-1:0] preset_remainder, mean_remainder, latest_remainder, restart_remainder;

  always_ff @(posedge clk) begin
    {preset_base, preset_remainder} <= split(I'(preset) << FRAC);
    {mean_base, mean_remainder}     <= split(I'(mean));
  end

  assign {restart_base, restart_remainder} = {mean_base, mean_remainder};

  // THERMOMETER LINES
  // The lines of every code near the base are the base's own lines moved by
  // a fixed number of places, so only the registers are decoded and the
  // late compares pick between ready line sets. Line 127 is never set.
  logic [127:0] base_lines, restart_lines, preset_lines;

  therm base_decoder (.code(base_q), .fine(base_lines));
  therm restart_decoder (.code(restart_base), .fine(restart_lines));
  therm preset_decoder (.code(preset_base), .fine(preset_lines));

  function automatic logic [127:0] moved_lines(input logic [127:0] lines, input int places);
    if (places >= 0) return ((lines << places) | ((128'd1 << places) - 128'd1)) & {1'b0, {127{1'b1}}};
    else             return lines >> -places;
  endfunction

  // BOTH OUTCOMES
  // The detector settles 7 ns after this clock edge, so both outcomes are
  // formed from registers and bbpd only selects between them at the flops.
  for (genvar b = 0; b < 2; b++) begin : outcome
    logic         clamped, up, down;
    logic [R-1:0] sum, remainder_d, residue;
    logic [6:0]   base_d, code;
    logic [6:0]   code_of [0:5];  // base - 1, base, base + 1, restart, clamp low, clamp high

    // Integral
    assign sum     = (b == 1) ? remainder_q - step_integral : remainder_q + step_integral;
    // The limits are constants for each gear, so each compare is against a
    // constant and the gear only selects, which keeps carry chains off the
    // select paths.
    function automatic logic [2:0] limits_of(input logic [R-1:0] value, input logic [R-1:0] step);
      logic [R-1:0] signed_step;
      signed_step = (b == 1) ? step : -step;
      return {(b == 1) ? value < ONE + signed_step : value > ONE + signed_step,
              value > TOP + signed_step, value < QUARTER + signed_step};
    endfunction

    logic [2:0] limits;

    always_comb
      case (gear_q)
        ACQUISITION:  limits = limits_of(remainder_q, KI_ACQ);
        INTERMEDIATE: limits = limits_of(remainder_q, KI_MID);
        default:      limits = limits_of(remainder_q, KI_TRACK);
      endcase

    assign clamped = limits[2] && ((b == 1) ? base_q == 7'd0 : base_q == 7'd127);
    assign up      = limits[1];
    assign down    = limits[0];

    always_comb begin
      if (load)         {base_d, remainder_d} = {preset_base, preset_remainder};
      else if (shift)   {base_d, remainder_d} = {restart_base, restart_remainder};
      else if (clamped) {base_d, remainder_d} = {(b == 1) ? 7'd0 : 7'd127, ONE};
      else if (up)      {base_d, remainder_d} = {base_q + 7'd1, sum - ONE};
      else if (down)    {base_d, remainder_d} = {base_q - 7'd1, sum + ONE};
      else              {base_d, remainder_d} = {base_q, sum};
    end

    // Proportional term
    // The residue feeds the sigma-delta's adder in the same cycle, so it is
    // not formed from remainder_d. The tracking gear's term is added to the
    // remainder together with the integral step, and a base change moves
    // only the residue's integer bits.
    logic [R-1:0] moved, moved_up, moved_down;

    assign moved        = (b == 1) ? remainder_q - step_total : remainder_q + step_total;
    assign moved_up     = {moved[R-1:FRAC] - 2'd1, moved[FRAC-1:0]};
    assign moved_down   = {moved[R-1:FRAC] + 2'd1, moved[FRAC-1:0]};

    always_comb begin
      if (load)         residue = preset_remainder;
      else if (shift)   residue = (b == 1) ? restart_remainder - proportional_restart
                                                 : restart_remainder + proportional_restart;
      else if (clamped) residue = (b == 1) ? ONE - proportional : ONE + proportional;
      else if (up)      residue = moved_up;
      else if (down)    residue = moved_down;
      else              residue = moved;
    end

    // The sigma-delta adds its accumulator to each candidate before the
    // choice, so the residue goes to it as two terms per case. The second
    // terms depend on the gear alone and are registered with the gains. A
    // base change moves the residue by a whole step, which the sigma-delta
    // adds to the units after the choice.
    logic [3:0][R-1:0]  first, second;
    logic [3:0]         choice;
    logic signed [1:0]  units;

    function automatic logic [3:0][R-1:0] seconds_of(input gains_t g);
      logic [R-1:0] total, restart_term, term;
      total        = (b == 1) ? -g.step_total : g.step_total;
      restart_term = (b == 1) ? -g.proportional_restart : g.proportional_restart;
      term         = (b == 1) ? -g.proportional : g.proportional;
      return {total, term, restart_term, R'(0)};
    endfunction

    logic [3:0][R-1:0] second_next;

    assign second_next = seconds_of(gains_of(load ? ACQUISITION : gear));

    for (genvar k = 0; k < 4; k++) begin : second_term
      flops #(.W(R)) bank (.clk, .d(second_next[k]), .q(second[k]));
    end

    assign first  = {remainder_q, ONE, restart_remainder, preset_remainder};
    assign choice = load ? 4'b0001 : shift ? 4'b0010 : clamped ? 4'b0100 : 4'b1000;
    assign units  = (load || shift || clamped) ? 2'sd0 : up ? -2'sd1 : down ? 2'sd1 : 2'sd0;

    function automatic logic [6:0] with_step(input logic [6:0] base, input logic signed [8:0] step);
      logic signed [9:0] total;
      total = (b == 1) ? 10'(base) - 10'(step) : 10'(base) + 10'(step);
      return (total < 0) ? 7'd0 : (total > 127) ? 7'd127 : total[6:0];
    endfunction

    assign code_of[0] = with_step(base_q - 7'd1, step_code);
    assign code_of[1] = with_step(base_q, step_code);
    assign code_of[2] = with_step(base_q + 7'd1, step_code);
    assign code_of[3] = with_step(restart_base, step_code_restart);
    assign code_of[4] = with_step(7'd0, step_code);
    assign code_of[5] = with_step(7'd127, step_code);

    assign code = load    ? preset_base
                : shift   ? code_of[3]
                : clamped ? ((b == 1) ? code_of[4] : code_of[5])
                : up      ? code_of[2]
                : down    ? code_of[0]
                :           code_of[1];

    // step_code is 8, 1 or 0, and step_code_restart 1 or 0
    localparam int SIGN = (b == 1) ? -1 : 1;
    logic [127:0] lines_of [0:2];  // base - 1, base, base + 1, with the gear's step
    logic [127:0] lines_restart, lines;

    for (genvar d = 0; d < 3; d++) begin : near
      assign lines_of[d] = step_code[3] ? moved_lines(base_lines, d - 1 + 8 * SIGN)
                         : step_code[0] ? moved_lines(base_lines, d - 1 + SIGN)
                         :                moved_lines(base_lines, d - 1);
    end

    assign lines_restart = step_code_restart[0] ? moved_lines(restart_lines, SIGN) : moved_lines(restart_lines, 0);

    assign lines = load    ? preset_lines
                 : shift   ? lines_restart
                 : clamped ? ((b == 1) ? 128'd0 : {1'b0, {127{1'b1}}})
                 : up      ? lines_of[2]
                 : down    ? lines_of[0]
                 :           lines_of[1];
  end

  assign code_slow   = outcome[0].code;
  assign code_fast   = outcome[1].code;
  assign lines_slow  = outcome[0].lines;
  assign lines_fast  = outcome[1].lines;
  assign first_slow  = outcome[0].first;
  assign second_slow = outcome[0].second;
  assign choice_slow = outcome[0].choice;
  assign units_slow  = outcome[0].units;
  assign first_fast  = outcome[1].first;
  assign second_fast = outcome[1].second;
  assign choice_fast = outcome[1].choice;
  assign units_fast  = outcome[1].units;

  // FLOPS
  logic [6:0]   base_next, code_next;
  logic [R-1:0] remainder_next, residue_next;

  pick #(.W(7 + R + 7 + R)) late (
    .select(bbpd),
    .low({outcome[0].base_d, outcome[0].remainder_d, outcome[0].code, outcome[0].residue}),
    .high({outcome[1].base_d, outcome[1].remainder_d, outcome[1].code, outcome[1].residue}),
    .out({base_next, remainder_next, code_next, residue_next})
  );

  always_ff @(posedge clk) begin
    base_q         <= base_next;
    remainder_q    <= remainder_next;
    code_q         <= code_next;
    residue_q      <= residue_next;
    gear_q         <= load ? ACQUISITION : gear;
  end

  // The effective code is summed after the flops, because span_mean only
  // adds it into a register.
  assign integral  = integral_q[7+FRAC:0];
  assign effective = ((8 + FRAC)'(code_q) << FRAC) + (8 + FRAC)'(residue_q);

  // CHECKS
  function automatic logic [127:0] therm_of(input logic [6:0] code);
    return (128'd1 << code) - 128'd1;
  endfunction

  always @(posedge clk) if (load === 1'b0) begin
    assert (integral_q >= LOW && integral_q <= HIGH) else $error("integral out of range");
    assert (remainder_q >= QUARTER && remainder_q <= TOP) else $error("thermometer base lost the integral");
    assert (gear != 2'd3) else $error("gear state 3");
    assert (outcome[0].lines == therm_of(outcome[0].code) && outcome[1].lines == therm_of(outcome[1].code))
      else $error("thermometer lines differ from the code");
    assert (!shift || gear == gear_q + 2'd1) else $error("gear shift by more than one");
  end

endmodule
