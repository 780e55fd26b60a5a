// Known-answer tests of the fine-control loop logic.
`timescale 1ns/1ps

module tb_logic;

  localparam int FRAC = 12;
  localparam int ONE  = 1 << FRAC;

  int passed = 0, failed = 0;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  logic clk = 1'b0;

  task automatic tick();
    #4 clk = 1'b1;
    #5 clk = 1'b0;
    #1;
  endtask

  function automatic int ones(input logic [129:0] lines);
    ones = 0;
    for (int k = 0; k < 130; k++) ones += lines[k];
  endfunction

  // THERMOMETER
  logic [6:0]   therm_code;
  logic [127:0] therm_fine;

  therm therm_dut (.code(therm_code), .fine(therm_fine));

  task automatic test_therm();
    bit good = 1'b1;
    for (int code = 0; code < 128; code++) begin
      therm_code = 7'(code);
      #1;
      for (int k = 0; k < 128; k++)
        if (therm_fine[k] !== (k < code)) good = 1'b0;
    end
    check(good, "thermometer lines for every code");
  endtask

  // SIGMA-DELTA
  logic            sdm_load = 1'b1, sdm_bbpd = 1'b0;
  logic [FRAC:0]   sdm_slow, sdm_fast;
  logic [1:0]      sdm_dith;

  sdm #(.FRAC(FRAC), .N(1)) sdm_dut (
    .clk, .load(sdm_load), .bbpd(sdm_bbpd), .first_slow({1'b0, sdm_slow}), .second_slow('0), .choice_slow(1'b1),
    .units_slow(2'sd0), .first_fast({1'b0, sdm_fast}), .second_fast('0), .choice_fast(1'b1), .units_fast(2'sd0),
    .dith(sdm_dith)
  );

  // The decision picks one of two inputs each cycle, and the units must
  // follow the sum of the inputs picked.
  task automatic test_sdm(input int slow, input int fast);
    longint total = 0, wanted = 0;
    bit legal = 1'b1;
    sdm_slow = slow[FRAC:0];
    sdm_fast = fast[FRAC:0];
    sdm_load = 1'b1;
    tick();
    sdm_load = 1'b0;
    for (int k = 0; k < 1024; k++) begin
      sdm_bbpd = (k % 3) == 1;
      wanted += sdm_bbpd ? fast : slow;
      tick();
      total += sdm_dith[0] + sdm_dith[1];
      if (sdm_dith == 2'b10) legal = 1'b0;
    end
    check(legal, $sformatf("sdm fills dith[0] first (inputs %0d, %0d)", slow, fast));
    check(total * ONE - wanted <= ONE && wanted - total * ONE <= ONE,
          $sformatf("sdm sum over 1024 cycles (inputs %0d, %0d, sum %0d, expected %0.1f)",
                    slow, fast, total, real'(wanted) / ONE));
  endtask

  // REFERENCE FILTER
  // The bench's own model of the filter's arithmetic, stepped once an edge
  // with the same inputs as the design.
  typedef struct packed {
    int integral, base, gear, code, residue, effective;
  } reference_t;

  function automatic int clamp(input int value, input int low, input int high);
    clamp = value < low ? low : value > high ? high : value;
  endfunction

  // mean is the handover value one edge before the restart, which is when
  // the design takes it.
  function automatic reference_t reference_edge(input reference_t state, input bit load, input int preset,
                                                input int gear, input bit bbpd, input int mean);
    reference_t next = state;
    int ki, kp, remainder;
    bit shift = !load && gear != state.gear;
    ki = gear == 0 ? ONE / 4 : gear == 1 ? ONE / 32 : ONE / 1024;
    if (load)       next.integral = clamp(preset * ONE, ONE, 128 * ONE);
    else if (shift) next.integral = clamp(mean, ONE, 128 * ONE);
    else            next.integral = clamp(state.integral + (bbpd ? -ki : ki), ONE, 128 * ONE);
    if (load || shift) next.base = (next.integral + ONE / 2) / ONE - 1;
    else if (next.integral - state.base * ONE > ONE * 7 / 4) next.base = state.base + 1;
    else if (next.integral - state.base * ONE < ONE / 4)     next.base = state.base - 1;
    remainder = next.integral - next.base * ONE;
    kp = (load || gear == 2) ? 0 : gear == 1 ? 1 : 8;
    next.code = clamp(next.base + (bbpd ? -kp : kp), 0, 127);
    next.residue = (load || gear != 2) ? remainder : remainder + (bbpd ? -ONE / 16 : ONE / 16);
    next.effective = next.code * ONE + next.residue;
    next.gear = load ? 0 : gear;
    return next;
  endfunction

  // PI FILTER
  logic            pi_load = 1'b1, pi_bbpd = 1'b0;
  logic [1:0]      pi_gear = 2'd0;
  logic [7:0]      pi_preset;
  logic [7+FRAC:0] pi_mean, pi_effective, pi_integral;
  logic [6:0]      pi_code_slow, pi_code_fast;
  logic [3:0][FRAC+1:0] pi_first_slow, pi_second_slow, pi_first_fast, pi_second_fast;
  logic [3:0]      pi_choice_slow, pi_choice_fast;
  logic [1:0]      pi_units_slow, pi_units_fast;
  logic [FRAC:0]   pi_residue_slow, pi_residue_fast;
  reference_t      pi_reference;
  int              pi_mean_previous;

  pi_filter #(.FRAC(FRAC)) pi_dut (
    .clk, .load(pi_load), .preset(pi_preset), .gear(pi_gear), .bbpd(pi_bbpd), .mean(pi_mean),
    .code_slow(pi_code_slow), .code_fast(pi_code_fast),
    .first_slow(pi_first_slow), .second_slow(pi_second_slow), .choice_slow(pi_choice_slow),
    .units_slow(pi_units_slow), .first_fast(pi_first_fast), .second_fast(pi_second_fast),
    .choice_fast(pi_choice_fast), .units_fast(pi_units_fast), .effective(pi_effective), .integral(pi_integral)
  );

  // The filter hands the residue over as candidate pairs, a one-hot choice
  // and whole steps of -1 to 1. A choice that is not one-hot, or a step of
  // 2, gives a residue of all ones.
  function automatic logic [FRAC:0] chosen(input logic [3:0][FRAC+1:0] first, input logic [3:0][FRAC+1:0] second,
                                           input logic [3:0] choice, input logic [1:0] units);
    logic [FRAC+1:0] total;
    chosen = '1;
    if ($onehot(choice) && units != 2'b10)
      for (int k = 0; k < 4; k++)
        if (choice[k]) begin
          total  = first[k] + second[k] + {units, {FRAC{1'b0}}};
          chosen = (total > (FRAC + 2)'(2 * ONE)) ? '1 : total[FRAC:0];
        end
  endfunction

  assign pi_residue_slow = chosen(pi_first_slow, pi_second_slow, pi_choice_slow, pi_units_slow);
  assign pi_residue_fast = chosen(pi_first_fast, pi_second_fast, pi_choice_fast, pi_units_fast);

  // One edge of the design and of the reference; 0 when they differ
  function automatic bit pi_matches(input reference_t expected);
    pi_matches = pi_integral == expected.integral && pi_effective == expected.effective;
  endfunction

  task automatic pi_edge(inout bit exact);
    bit [6:0] code;
    bit [FRAC:0] residue;
    #1;
    code = pi_bbpd ? pi_code_fast : pi_code_slow;
    residue = pi_bbpd ? pi_residue_fast : pi_residue_slow;
    pi_reference = reference_edge(pi_reference, pi_load, pi_preset, pi_gear, pi_bbpd, pi_mean_previous);
    pi_mean_previous = pi_mean;
    if (code != pi_reference.code || residue != pi_reference.residue) begin
      if (exact) $display("pi mismatch: code %0d residue %0d, reference %0d %0d", code, residue,
                          pi_reference.code, pi_reference.residue);
      exact = 1'b0;
    end
    tick();
    if (!pi_matches(pi_reference)) begin
      if (exact) $display("pi mismatch: integral %0d effective %0d, reference %0d %0d", pi_integral, pi_effective,
                          pi_reference.integral, pi_reference.effective);
      exact = 1'b0;
    end
  endtask

  // The first edge of load still carries the last preset, so it is not compared
  task automatic pi_reset(input int preset);
    bit unused = 1'b0;
    pi_preset = 8'(preset);
    pi_gear = 2'd0;
    pi_bbpd = 1'b0;
    pi_load = 1'b1;
    pi_edge(unused);
    pi_edge(unused);
    pi_load = 1'b0;
  endtask

  task automatic test_ramp(input int gear, input bit bbpd, input int step, input int cycles);
    int previous;
    bit exact = 1'b1;
    pi_bbpd = bbpd;
    for (int k = 0; k < cycles; k++) begin
      previous = pi_integral;
      pi_edge(exact);
      if (int'(pi_integral) - previous != (bbpd ? -step : step)) exact = 1'b0;
    end
    check(exact, $sformatf("integral ramps by exactly %0d/%0d a cycle (gear %0d, bbpd %0d)",
                           step, ONE, gear, bbpd));
  endtask

  task automatic test_pi();
    bit exact;
    int changes;
    logic [6:0] last_code;

    // Preset
    pi_reset(64);
    check(pi_integral == 64 * ONE && pi_effective == 64 * ONE,
          "preset 64 loads integral 64 and effective code 64");
    exact = 1'b1;
    pi_bbpd = 1'b0;
    #1;
    check(pi_code_slow == 63 + 8 && pi_code_fast == 63 - 8 &&
          pi_residue_slow == ONE + ONE / 4 && pi_residue_fast == ONE - ONE / 4,
          "first codes after the preset are 63 + 8 and 63 - 8 with the remainders 5/4 and 3/4");

    // Ki in every gear
    test_ramp(0, 1'b0, ONE / 4, 16);
    test_ramp(0, 1'b1, ONE / 4, 15);
    pi_mean = pi_integral - ONE / 4 + ONE / 8 + 5;
    test_ramp(0, 1'b1, ONE / 4, 1);
    pi_gear = 2'd1;
    exact = 1'b1;
    pi_edge(exact);
    check(exact && pi_integral == 64 * ONE + ONE / 8 + 5,
          "shift to the intermediate gear restarts the integral from the mean");
    test_ramp(1, 1'b0, ONE / 32, 64);
    test_ramp(1, 1'b1, ONE / 32, 63);
    pi_mean = pi_integral - ONE / 32 - ONE / 16 + 3;
    test_ramp(1, 1'b1, ONE / 32, 1);
    pi_gear = 2'd2;
    exact = 1'b1;
    pi_edge(exact);
    check(exact && pi_integral == 64 * ONE + ONE / 8 + 5 - ONE / 16 + 3,
          "shift to tracking restarts the integral from the mean");
    test_ramp(2, 1'b0, ONE / 1024, 200);
    test_ramp(2, 1'b1, ONE / 1024, 200);

    // Intermediate gear's Kp of one step goes to the thermometer
    pi_mean = 70 * ONE + ONE / 2;
    pi_reset(64);
    pi_gear = 2'd1;
    exact = 1'b1;
    for (int k = 0; k < 64; k++) begin
      pi_bbpd = k[1];
      pi_edge(exact);
      if (pi_reference.residue < ONE / 4 || pi_reference.residue > ONE * 7 / 4) exact = 1'b0;
    end
    check(exact, "intermediate gear adds one step on the thermometer and leaves the dither the remainder");

    // Clamp at both ends, sum left free
    pi_reset(120);
    pi_bbpd = 1'b0;
    repeat (60) pi_edge(exact);
    check(pi_integral == 128 * ONE, "integral clamps at 128");
    #1;
    check(pi_code_slow == 127, "thermometer saturates at 127 with the proportional term");
    check(pi_code_fast == 127 - 8, "proportional term acts at the upper clamp");
    pi_reset(6);
    pi_bbpd = 1'b1;
    repeat (60) pi_edge(exact);
    check(pi_integral == ONE, "integral clamps at 1");
    #1;
    check(pi_code_fast == 0, "thermometer saturates at 0");
    check(pi_code_slow == 8, "proportional term acts at the lower clamp");

    // Every edge against the reference, in every gear
    for (int gear = 0; gear < 3; gear++) begin
      pi_mean = 64 * ONE + 1234;
      pi_reset(64);
      exact = 1'b1;
      for (int step = 1; step <= gear; step++) begin
        pi_gear = 2'(step);
        pi_edge(exact);
      end
      for (int k = 0; k < 1000; k++) begin
        pi_bbpd = $urandom % 2;
        pi_edge(exact);
      end
      check(exact, $sformatf("codes, residues, integral and effective code on 1000 random edges (gear %0d)", gear));
    end

    // Thermometer holds still in tracking
    pi_mean = 50 * ONE + ONE / 3;
    pi_reset(50);
    pi_gear = 2'd1;
    pi_edge(exact);
    pi_gear = 2'd2;
    pi_edge(exact);
    last_code = pi_code_slow;
    changes = 0;
    for (int k = 0; k < 2000; k++) begin
      pi_bbpd = (k % 6) < 3;
      pi_edge(exact);
      if (pi_code_slow != last_code) changes++;
      last_code = pi_code_slow;
    end
    check(changes == 0, $sformatf("thermometer still in tracking (%0d changes)", changes));
  endtask

  // SPAN MEAN
  logic            span_load = 1'b1, span_window = 1'b0, span_restart = 1'b0, span_bbpd = 1'b0;
  logic            span_ready, span_agree;
  logic [7+FRAC:0] span_code, span_code_q, span_mean, span_latest;

  // span_mean takes the effective code registered at the edge of its decision
  always @(posedge clk) span_code_q <= span_code;

  span_mean #(.W(8 + FRAC), .TOLERANCE(ONE / 8)) span_dut (
    .clk, .load(span_load), .window(span_window), .restart(span_restart), .bbpd(span_bbpd),
    .code(span_code_q), .mean(span_mean), .latest(span_latest), .ready(span_ready), .agree(span_agree)
  );

  task automatic test_span(input int period, input int highs, input int base, input int offset);
    longint total;
    int count, flips, means[2], expected, ready_at = -1;
    logic previous = 1'b0;
    span_load = 1'b1;
    span_window = 1'b0;
    span_bbpd = 1'b0;
    tick();
    span_load = 1'b0;
    for (int window = 0; window < 2; window++) begin
      total = 0;
      count = 0;
      flips = 0;
      for (int k = 0; k < 64; k++) begin
        span_bbpd = (k % period) >= (period - highs);
        span_code = 20'(base + window * offset + (k % period) * 777);
        span_window = (k == 63);
        if (span_bbpd && !previous && k != 63) begin
          flips++;
          if (flips > 1) means[window] = int'(total / count);
        end
        if (flips > 0 && k != 63) begin
          total += span_code;
          count++;
        end
        previous = span_bbpd;
        tick();
      end
    end
    span_window = 1'b0;
    for (int k = 0; k < 40; k++) begin
      tick();
      if (span_ready && ready_at < 0) ready_at = k;
    end
    expected = (means[0] + means[1] + 1) / 2;
    check(span_mean == expected, $sformatf("span mean of two windows (period %0d, offset %0d): %0d, expected %0d",
                                           period, offset, span_mean, expected));
    check(span_latest == means[1], $sformatf("span mean of the last window (period %0d): %0d, expected %0d",
                                             period, span_latest, means[1]));
    check(ready_at >= 0 && ready_at < 30, "span mean ready within 30 cycles of the window");
    check(span_agree == (offset <= ONE / 8), $sformatf("windows %0d/%0d apart %0s", offset, ONE,
                                                        offset <= ONE / 8 ? "agree" : "disagree"));
  endtask

  // A restart drops the span so far and keeps the last result. The first
  // decision after it must not open a span, so codes of 90 around it must not
  // reach the mean of the window that follows.
  task automatic test_span_restart();
    bit held = 1'b1;
    int ready_at = -1;
    span_load = 1'b1;
    span_window = 1'b0;
    span_restart = 1'b0;
    span_bbpd = 1'b0;
    tick();
    span_load = 1'b0;

    // Window at 60, then its division
    for (int k = 0; k < 104; k++) begin
      span_bbpd = k[2];
      span_code = 20'(60 * ONE);
      span_window = (k == 63);
      tick();
    end
    span_window = 1'b0;

    // Part of a window at 100, then the restart
    for (int k = 0; k < 20; k++) begin
      span_bbpd = (k < 19) ? k[1] : 1'b0;
      span_code = 20'(100 * ONE);
      span_restart = (k == 19);
      tick();
      held &= span_ready;
    end
    span_restart = 1'b0;

    // One window at 50, preceded by a late-early-late swing at 90
    for (int j = 0; j < 64; j++) begin
      span_bbpd = (j < 4) ? 1'b1 : (j < 8) ? 1'b0 : ((j - 8) % 8) < 4;
      span_code = 20'((j < 8 ? 90 : 50) * ONE);
      span_window = (j == 63);
      tick();
      if (j < 63) held &= span_ready;
    end
    span_window = 1'b0;
    for (int k = 0; k < 40; k++) begin
      tick();
      if (span_ready && ready_at < 0) ready_at = k;
    end
    check(held, "restart keeps the previous result ready");
    check(ready_at >= 0 && ready_at < 30 && span_latest == 50 * ONE && span_mean == 55 * ONE,
          $sformatf("window after a restart averages only its own span (%0d, mean %0d)",
                    span_latest, span_mean));
  endtask

  // LOCK DETECTOR
  logic       lock_clear = 1'b1, lock_bbpd = 1'b0, lock_ready = 1'b0, lock_agree = 1'b1, lock_at_end = 1'b0;
  logic       lock_window, lock_restart, lock_flag, lock_loss;
  logic [1:0] lock_gear;
  logic [7:0] lock_phase = 8'd200;

  lock_detect lock_dut (
    .clk, .clear(lock_clear), .bbpd(lock_bbpd), .ready(lock_ready), .agree(lock_agree), .hold(1'b0),
    .phase(lock_phase), .at_end(lock_at_end),
    .window(lock_window), .restart(lock_restart), .lock(lock_flag), .loss(lock_loss), .gear(lock_gear)
  );

  // With divide set, ready falls at each window and rises 26 cycles later, as
  // span_mean's does. Otherwise it is held high.
  task automatic lock_run(input int pattern, input int cycles, input bit divide,
                          output int lock_at, output int middle_at, output int track_at);
    int busy = 0, restarts = 0;
    bit window;
    lock_clear = 1'b1;
    lock_ready = 1'b1;
    lock_bbpd = 1'b0;
    lock_phase = (pattern == 10) ? 8'd255 : 8'd200;
    lock_at_end = 1'b0;
    tick();
    lock_clear = 1'b0;
    lock_at = -1;
    middle_at = -1;
    track_at = -1;
    for (int k = 0; k < cycles; k++) begin
      case (pattern)
        0: lock_bbpd = k[0];                         // alternating
        1: lock_bbpd = 1'b0;                         // stuck
        2: lock_bbpd = (k == 20) ? 1'b1 : (k > 20 && k < 26) ? 1'b0 : k[1];  // a run of 5 in window 0
        3: lock_bbpd = (k % 64 < 8) ? 1'b1 : k[0];   // 36 of 64 late
        4: lock_bbpd = (k < 200) ? k[0] : 1'b1;      // tracks, then a long run
        6: lock_bbpd = (k == 80) ? k[0] : (k > 80 && k < 86) ? 1'b1 : k[0];  // a run of 5 in window 1
        7: lock_bbpd = (k > 150 && k < 156) ? 1'b1 : k[0];                  // a run of 5 in the intermediate span
        8: lock_bbpd = (k >= 128 && k < 136) ? 1'b1 : k[0];                 // a run of 9 before its first flip
        9: begin                                                             // phase wanders by 3 counts
          lock_bbpd = k[0];
          lock_phase = 8'(200 + ((k % 64) == 30 ? 3 : (k % 64) > 40 ? 1 : 0));
        end
        10: begin                                                            // phase within 2 counts
          lock_bbpd = k[0];
          lock_phase = 8'(255 + k % 3);
        end
        11: begin                                                            // integral at an end from cycle 100 on
          lock_bbpd = k[0];
          lock_at_end = (k >= 100);
        end
        default: lock_bbpd = k[2];                   // runs of 4
      endcase
      window = lock_window;
      restarts += lock_restart;
      tick();
      if (divide) begin
        if (window) busy = 26;
        else if (busy > 0) busy--;
        lock_ready = (busy == 0);
      end
      if (lock_flag && lock_at < 0) lock_at = k;
      if (lock_gear == 2'd1 && middle_at < 0) middle_at = k;
      if (lock_gear == 2'd2 && track_at < 0) track_at = k;
    end
    if (restarts != 0 && restarts != 2) begin
      middle_at = -2;
      track_at = -2;
    end
  endtask

  task automatic test_lock();
    int lock_at, middle_at, track_at;
    lock_run(0, 300, 1'b0, lock_at, middle_at, track_at);
    check(lock_at == 63 && middle_at == 128 && track_at == 193,
          $sformatf("balanced window locks at 63, intermediate gear after the second, tracking a window later (%0d, %0d, %0d)",
                    lock_at, middle_at, track_at));
    lock_run(0, 300, 1'b1, lock_at, middle_at, track_at);
    check(middle_at == 154 && track_at == 245,
          $sformatf("each shift waits for the span mean, 91 cycles in the intermediate gear (%0d, %0d)",
                    middle_at, track_at));
    lock_run(6, 400, 1'b0, lock_at, middle_at, track_at);
    check(middle_at == 256 && track_at == 321,
          $sformatf("a spoilt window between balanced ones delays the shift (%0d, %0d)", middle_at, track_at));
    lock_agree = 1'b0;
    lock_run(0, 400, 1'b0, lock_at, middle_at, track_at);
    lock_agree = 1'b1;
    check(lock_at == 63 && middle_at < 0 && track_at < 0, "balanced windows with disagreeing means never shift");
    lock_run(5, 300, 1'b0, lock_at, middle_at, track_at);
    check(lock_at == 63 && track_at == 193, "runs of 4 still lock and track");
    lock_run(1, 300, 1'b0, lock_at, middle_at, track_at);
    check(lock_at < 0 && middle_at < 0, "stuck detector never locks");
    lock_run(2, 200, 1'b0, lock_at, middle_at, track_at);
    check(lock_at == 127, $sformatf("a run of 5 spoils its window (lock at %0d)", lock_at));
    lock_run(3, 300, 1'b0, lock_at, middle_at, track_at);
    check(lock_at < 0, "36 of 64 is not balanced");
    lock_run(7, 400, 1'b0, lock_at, middle_at, track_at);
    check(middle_at == 128 && track_at == 257,
          $sformatf("a run of 5 in the intermediate span delays tracking by a window (%0d)", track_at));
    lock_run(8, 300, 1'b0, lock_at, middle_at, track_at);
    check(middle_at == 128 && track_at == 193,
          $sformatf("a run before the intermediate span opens is ignored (%0d)", track_at));
    lock_run(4, 400, 1'b0, lock_at, middle_at, track_at);
    check(lock_at == 63 && track_at == 193 && lock_flag && lock_gear == 2'd2 && !lock_loss,
          "lock and gear hold in tracking");
    lock_run(9, 300, 1'b0, lock_at, middle_at, track_at);
    check(lock_at < 0, "a phase that wanders by 3 counts in the window is not locked");
    lock_run(10, 249, 1'b0, lock_at, middle_at, track_at);
    check(lock_at == 63 && track_at == 193 && !lock_loss, $sformatf("a phase within 2 counts locks and tracks without loss (%0d, %0d, %b)", lock_at, track_at, lock_loss));
    lock_phase = 8'd3;
    repeat (4) tick();
    check(lock_loss, "a phase that moves 3 counts from the lock window is loss of lock");
    lock_run(11, 190, 1'b0, lock_at, middle_at, track_at);
    check(lock_at == 63 && middle_at == 128 && !lock_loss, "an integral at an end before tracking is not loss of lock");
    for (int k = 190; k < 200; k++) tick();
    check(lock_gear == 2'd2 && lock_loss, "an integral at an end in tracking is loss of lock");
  endtask

  // CLOSED LOOP ON A CYCLE MODEL
  // The phase model advances 0.833 ps a cycle for each fine step of frequency
  // error, and the code changes half a cycle after each decision.
  logic         loop_rst_n = 1'b0, loop_bbpd = 1'b0;
  logic [127:0] loop_fine;
  logic [1:0]   loop_dith;
  logic         loop_lock, loop_gear;

  pecsamp_ctrl_loop #(.PRESET(64)) loop_dut (
    .clk, .rst_n(loop_rst_n), .bbpd(loop_bbpd),
    .fine(loop_fine), .dith(loop_dith), .lock(loop_lock), .gear(loop_gear)
  );

  task automatic test_loop(input real offset, input real phase);
    real theta = phase, worst = 0.0, frequency;
    int code = 64, shift_at = -1;
    loop_rst_n = 1'b0;
    loop_bbpd = 1'b0;
    tick();
    tick();
    loop_rst_n = 1'b1;
    for (int k = 0; k < 800; k++) begin
      loop_bbpd = theta > 0.0;
      frequency = offset + (code - 64);
      theta += frequency * 0.8333 / 2.0;
      tick();
      code = ones({loop_dith, loop_fine});
      frequency = offset + (code - 64);
      theta += frequency * 0.8333 / 2.0;
      if (loop_gear && shift_at < 0) shift_at = k;
      if (k >= 700 && (theta > worst || -theta > worst)) worst = theta > 0.0 ? theta : -theta;
    end
    check(shift_at > 0 && shift_at < 400 && worst < 1.5,
          $sformatf("loop with %0.1f steps of error and %0.0f ps: shift at %0d, last |phase| %0.2f ps",
                    offset, phase, shift_at, worst));
  endtask

  // DCO CODE AND HANDOVER ON A CYCLE MODEL
  // One loop a preset, each closed around its own phase model. The bench
  // steps its own filter and span mean beside the design, taking only the
  // cycles of the gear shifts from it, and compares every bank code and the
  // dither's running mean with its own.
  function automatic int preset_of(input int n);
    case (n)
      0: preset_of = 1;
      1: preset_of = 2;
      2: preset_of = 64;
      3: preset_of = 65;
      4: preset_of = 127;
      default: preset_of = 128;
    endcase
  endfunction

  logic [5:0]   case_rst_n = '0, case_bbpd = '0, case_gear, case_lock;
  logic [127:0] case_fine[6];
  logic [1:0]   case_dith[6], case_state[6];

  for (genvar n = 0; n < 6; n++) begin : cases
    pecsamp_ctrl_loop #(.PRESET(preset_of(n))) dut (
      .clk, .rst_n(case_rst_n[n]), .bbpd(case_bbpd[n]),
      .fine(case_fine[n]), .dith(case_dith[n]), .lock(case_lock[n]), .gear(case_gear[n])
    );

    // Gear state, read only to place shifts and steps in time
    assign case_state[n] = dut.gear_state;
  end

  function automatic bit bounded(input real value, input real limit);
    bounded = value <= limit && value >= -limit;
  endfunction

  // Span mean as the design defines it: from the first early-to-late flip
  // to the last one in a 64-cycle window, the window restarting at the shift
  // out of acquisition, whose edge and the one after open no span.
  int     span_cycle, span_count, span_held_count;
  bit     span_previous, span_started;
  longint span_total, span_held_total;
  int     span_means[$];

  task automatic span_edge(input bit bbpd, input int effective, input bit restart, input bit shift);
    bit flip = bbpd && !span_previous;
    bit window = span_cycle == 63;
    span_previous = bbpd || restart;
    span_cycle = shift ? 0 : (span_cycle + 1) % 64;
    if (window && span_held_count > 0) span_means.push_back(int'(span_held_total / span_held_count));
    if (window || restart) begin
      span_started = 0;
      span_total = 0;
      span_count = 0;
      span_held_total = 0;
      span_held_count = 0;
    end else begin
      if (flip) begin
        span_started = 1;
        span_held_total = span_total;
        span_held_count = span_count;
      end
      if (flip || span_started) begin
        span_total += effective;
        span_count++;
      end
    end
  endtask

  task automatic test_code(input int n, input real lock_code, input real lead, input real step,
                           input bit step_in_middle);
    real        theta = lead, middle_error = 99.0, track_error = 99.0, worst = 0.0, error[4];
    int         code = preset_of(n), middle_at = -1, track_at = -1, mean, stretch, mismatches = 0;
    int         cycles[4] = '{0, 0, 0, 0};
    longint     seen[4] = '{0, 0, 0, 0}, wanted[4] = '{0, 0, 0, 0};
    string      name;
    logic [1:0] state, next_state;
    bit         stepped = 1'b0, restart_next = 1'b0, shift;
    reference_t expected;

    case_rst_n[n] = 1'b0;
    case_bbpd[n] = 1'b0;
    tick();
    tick();
    case_rst_n[n] = 1'b1;
    tick();
    tick();
    expected = reference_edge(expected, 1'b1, preset_of(n), 0, 1'b0, 0);
    span_cycle = 0;
    span_previous = 0;
    span_started = 0;
    span_total = 0;
    span_count = 0;
    span_held_total = 0;
    span_held_count = 0;
    span_means.delete();

    for (int k = 0; k < 1600; k++) begin
      // Reference step at cycle 80, or 20 cycles into the intermediate window
      if (!stepped && ((!step_in_middle && k == 80) || (step_in_middle && middle_at >= 0 && k == middle_at + 20))) begin
        theta += step;
        stepped = 1'b1;
      end
      case_bbpd[n] = theta > 0.0;
      theta += (code - lock_code) * 0.8333 / 2.0;
      state = case_state[n];
      tick();
      next_state = case_state[n];
      code = ones({case_dith[n], case_fine[n]});
      theta += (code - lock_code) * 0.8333 / 2.0;

      // Reference for this edge. The filter restarts one edge after the gear
      // changes, from the average of the last two spans into the
      // intermediate gear and from the last one into tracking.
      shift = state == 2'd0 && next_state == 2'd1;
      if (state == 2'd1 && expected.gear == 0)
        mean = (span_means[span_means.size() - 1] + span_means[span_means.size() - 2] + 1) / 2;
      else if (state == 2'd2 && expected.gear == 1)
        mean = span_means[span_means.size() - 1];
      expected = reference_edge(expected, 1'b0, 0, state, case_bbpd[n], mean);
      span_edge(case_bbpd[n], expected.effective, shift || restart_next, shift);
      restart_next = shift;
      if (ones(case_fine[n]) != expected.code) mismatches++;

      if (state == 2'd1 && middle_at < 0) begin
        middle_at = k;
        middle_error = real'(expected.integral) / ONE - lock_code;
      end
      if (state == 2'd2 && track_at < 0) begin
        track_at = k;
        track_error = real'(expected.integral) / ONE - lock_code;
      end

      // Stretches: acquisition, intermediate, 256 cycles after the shift to tracking, 256 from 600 after it
      if (middle_at < 0)                                      stretch = 0;
      else if (track_at < 0)                                  stretch = 1;
      else if (k - track_at < 256)                            stretch = 2;
      else if (k - track_at >= 600 && k - track_at < 856)     stretch = 3;
      else                                                    stretch = -1;
      if (stretch >= 0) begin
        seen[stretch] += code;
        wanted[stretch] += expected.effective;
        cycles[stretch]++;
      end

      if (track_at >= 0 && (theta > worst || -theta > worst)) worst = theta > 0.0 ? theta : -theta;
    end

    for (int s = 0; s < 4; s++) error[s] = cycles[s] > 0 ? real'(seen[s] * ONE - wanted[s]) / cycles[s] / ONE : 1.0;
    name = $sformatf("preset %0d, lock code %0.3f, lead %0.0f ps, step %0.0f ps%0s", preset_of(n), lock_code,
                     lead, step, step_in_middle ? " in the intermediate window" : "");
    check(mismatches == 0, $sformatf("%s: bank code against the reference (%0d mismatches)", name, mismatches));
    check(cycles[0] >= 128 && bounded(error[0], 1.0 / 64),
          $sformatf("%s: acquisition code error %0.4f over %0d cycles", name, error[0], cycles[0]));
    check(bounded(error[1], 1.0 / 64),
          $sformatf("%s: intermediate code error %0.4f over %0d cycles", name, error[1], cycles[1]));
    check(cycles[2] == 256 && bounded(error[2], 1.0 / 64),
          $sformatf("%s: code error after the shift %0.4f", name, error[2]));
    check(cycles[3] == 256 && bounded(error[3], 1.0 / 64),
          $sformatf("%s: code error in tracking %0.4f", name, error[3]));
    check(bounded(middle_error, 0.5),
          $sformatf("%s: integral handed to the intermediate gear %0.4f from the lock code (at %0d)",
                    name, middle_error, middle_at));
    check(step_in_middle ? cycles[1] >= 155 : cycles[1] == 91,
          $sformatf("%s: intermediate gear for %0d cycles", name, cycles[1]));
    check(bounded(track_error, 1.0 / 16),
          $sformatf("%s: integral handed to tracking %0.4f from the lock code (at %0d)", name, track_error, track_at));
    check(worst < 10.0, $sformatf("%s: phase within 10 ps from the shift to tracking (%0.2f ps)", name, worst));
  endtask

  // The presets at the ends of the bank start 21 steps from the lock code,
  // the residual the band search leaves, because the acquisition gear's
  // proportional term cannot balance the detector against a bank end.
  task automatic test_codes();
    real lowest, lock_code;
    for (int n = 0; n < 6; n++) begin
      lowest = preset_of(n) < 3 ? preset_of(n) + 20.5 : preset_of(n) > 126 ? preset_of(n) - 21.5 : preset_of(n) - 0.5;
      for (int fraction = 0; fraction < 4; fraction++) begin
        lock_code = lowest + 0.125 + 0.25 * fraction;
        test_code(n, lock_code, -30.0 + 20.0 * fraction, 0.0, 1'b0);
        test_code(n, lock_code, 30.0 - 20.0 * fraction, 20.0, 1'b0);
      end
    end
    for (int fraction = 0; fraction < 4; fraction++) begin
      test_code(2, 63.625 + 0.25 * fraction, -20.0 + 10.0 * fraction, 20.0, 1'b1);
      test_code(3, 64.625 + 0.25 * fraction, 20.0 - 10.0 * fraction, -20.0, 1'b1);
    end
  endtask

  // LOCK CODE OUTSIDE THE BANK
  // The integral rails and the detector never balances, so lock must not
  // rise on any edge.
  task automatic test_outside(input int n, input real lock_code);
    real theta = 0.0;
    int  code = preset_of(n), lock_edges = 0;
    case_rst_n[n] = 1'b0;
    tick();
    tick();
    case_rst_n[n] = 1'b1;
    for (int k = 0; k < 1500; k++) begin
      case_bbpd[n] = theta > 0.0;
      theta += (code - lock_code) * 0.8333 / 2.0;
      tick();
      code = ones({case_dith[n], case_fine[n]});
      theta += (code - lock_code) * 0.8333 / 2.0;
      if (case_lock[n] !== 1'b0) lock_edges++;
    end
    check(lock_edges == 0, $sformatf("lock code %0.1f outside the bank from preset %0d: lock on %0d edges",
                                     lock_code, preset_of(n), lock_edges));
  endtask

  // RUN
  int sdm_inputs[6] = '{0, 1, 1365, ONE, ONE + 2731, 2 * ONE - 1};

  initial begin
    test_therm();
    foreach (sdm_inputs[k]) test_sdm(sdm_inputs[k], sdm_inputs[k]);
    test_sdm(ONE / 4, 7 * ONE / 4);
    test_sdm(7 * ONE / 4, 3);
    test_pi();
    test_span(8, 4, 70 * ONE, 0);
    test_span(7, 3, 40 * ONE + 123, ONE / 8);
    test_span(9, 5, 100 * ONE + 4000, ONE / 8 + 1);
    test_span(8, 4, 64 * ONE + 99, ONE / 2);
    test_span_restart();
    test_lock();
    test_loop(4.5, 30.0);
    test_loop(-6.0, -30.0);
    test_loop(0.3, 12.0);
    test_codes();
    test_outside(5, 131.0);
    test_outside(4, 150.0);
    test_outside(0, -3.0);
    test_outside(2, -40.0);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
