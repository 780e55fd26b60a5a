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
  logic            sdm_load = 1'b1;
  logic [FRAC:0]   sdm_residue;
  logic [1:0]      sdm_dith;

  sdm #(.FRAC(FRAC)) sdm_dut (.clk, .load(sdm_load), .residue(sdm_residue), .dith(sdm_dith));

  task automatic test_sdm(input int residue);
    longint total = 0;
    bit legal = 1'b1;
    sdm_residue = residue[FRAC:0];
    sdm_load = 1'b1;
    tick();
    sdm_load = 1'b0;
    for (int k = 0; k < 1024; k++) begin
      tick();
      total += sdm_dith[0] + sdm_dith[1];
      if (sdm_dith == 2'b10) legal = 1'b0;
    end
    check(legal, $sformatf("sdm fills dith[0] first (input %0d)", residue));
    check(total * ONE - 1024 * longint'(residue) <= ONE &&
          1024 * longint'(residue) - total * ONE <= ONE,
          $sformatf("sdm mean over 1024 cycles (input %0d, sum %0d)", residue, total));
  endtask

  // PI FILTER
  logic            pi_load = 1'b1, pi_bbpd = 1'b0;
  logic [1:0]      pi_gear = 2'd0;
  logic [7:0]      pi_preset;
  logic [7+FRAC:0] pi_mean, pi_effective, pi_integral;
  logic [6:0]      pi_code;
  logic [FRAC:0]   pi_residue;

  pi_filter #(.FRAC(FRAC)) pi_dut (
    .clk, .load(pi_load), .preset(pi_preset), .gear(pi_gear), .bbpd(pi_bbpd), .mean(pi_mean),
    .code(pi_code), .residue(pi_residue), .effective(pi_effective), .integral(pi_integral)
  );

  task automatic pi_reset(input int preset);
    pi_preset = 8'(preset);
    pi_gear = 2'd0;
    pi_bbpd = 1'b0;
    pi_mean = '0;
    pi_load = 1'b1;
    tick();
    tick();
    pi_load = 1'b0;
  endtask

  task automatic test_ramp(input int gear, input bit bbpd, input int step, input int cycles);
    int previous;
    bit exact = 1'b1;
    pi_bbpd = bbpd;
    for (int k = 0; k < cycles; k++) begin
      previous = pi_integral;
      tick();
      if (int'(pi_integral) - previous != (bbpd ? -step : step)) exact = 1'b0;
    end
    check(exact, $sformatf("integral ramps by exactly %0d/%0d a cycle (gear %0d, bbpd %0d)",
                           step, ONE, gear, bbpd));
  endtask

  task automatic test_pi();
    int proportional, expected;
    bit exact;
    int changes;
    logic [6:0] last_code;

    // Preset
    pi_reset(64);
    check(pi_integral == 64 * ONE && pi_code == 63 && pi_residue == ONE,
          "preset 64 loads integral 64, thermometer 63 and one dither unit");

    // Ki in every gear
    test_ramp(0, 1'b0, ONE / 4, 16);
    test_ramp(0, 1'b1, ONE / 4, 16);
    pi_mean = pi_integral + ONE / 8 + 5;
    pi_gear = 2'd1;
    tick();
    check(pi_integral == pi_mean, "shift to the intermediate gear restarts the integral from the mean");
    test_ramp(1, 1'b0, ONE / 32, 64);
    test_ramp(1, 1'b1, ONE / 32, 64);
    pi_mean = pi_integral - ONE / 16 + 3;
    pi_gear = 2'd2;
    tick();
    check(pi_integral == pi_mean, "shift to tracking restarts the integral from the mean");
    test_ramp(2, 1'b0, ONE / 1024, 200);
    test_ramp(2, 1'b1, ONE / 1024, 200);

    // Intermediate gear's Kp of one step goes to the thermometer
    pi_reset(64);
    pi_mean = 70 * ONE + ONE / 2;
    pi_gear = 2'd1;
    tick();
    exact = 1'b1;
    for (int k = 0; k < 64; k++) begin
      pi_bbpd = k[1];
      #1;
      if (int'(pi_code) != int'(pi_dut.base_d) + (pi_bbpd ? -1 : 1) ||
          pi_residue != pi_dut.remainder_d[FRAC:0] || pi_residue < ONE / 4 || pi_residue > ONE * 7 / 4)
        exact = 1'b0;
      tick();
    end
    check(exact, "intermediate gear adds one step on the thermometer and leaves the dither the remainder");

    // Clamp at both ends, sum left free
    pi_reset(120);
    pi_bbpd = 1'b0;
    repeat (60) tick();
    check(pi_integral == 128 * ONE, "integral clamps at 128");
    #1;
    check(pi_code == 127, "thermometer saturates at 127 with the proportional term");
    pi_bbpd = 1'b1;
    #1;
    check(pi_code == 127 - 8, "proportional term acts at the upper clamp");
    pi_reset(6);
    pi_bbpd = 1'b1;
    repeat (60) tick();
    check(pi_integral == ONE, "integral clamps at 1");
    #1;
    check(pi_code == 0, "thermometer saturates at 0");
    pi_bbpd = 1'b0;
    #1;
    check(pi_code == 8, "proportional term acts at the lower clamp");

    // Split: code + residue = integral + proportional term
    for (int gear = 0; gear < 3; gear++) begin
      pi_reset(64);
      if (gear > 0) begin
        pi_mean = pi_integral;
        pi_gear = 2'(gear);
        tick();
      end
      exact = 1'b1;
      for (int k = 0; k < 1000; k++) begin
        pi_bbpd = $urandom % 2;
        #1;
        expected = pi_effective;
        tick();
        proportional = gear == 2 ? ONE / 16 : gear == 1 ? ONE : 8 * ONE;
        if (expected != int'(pi_integral) + (pi_bbpd ? -proportional : proportional)) exact = 1'b0;
      end
      check(exact, $sformatf("code + residue equals integral + proportional term (gear %0d)", gear));
    end

    // Thermometer holds still in tracking
    pi_reset(50);
    pi_mean = pi_integral + ONE / 3;
    pi_gear = 2'd2;
    tick();
    last_code = pi_code;
    changes = 0;
    for (int k = 0; k < 2000; k++) begin
      pi_bbpd = (k % 6) < 3;
      tick();
      if (pi_code != last_code) changes++;
      last_code = pi_code;
    end
    check(changes == 0, $sformatf("thermometer still in tracking (%0d changes)", changes));
  endtask

  // SPAN MEAN
  logic            span_load = 1'b1, span_window = 1'b0, span_restart = 1'b0, span_bbpd = 1'b0;
  logic            span_ready, span_agree;
  logic [7+FRAC:0] span_code, span_mean, span_latest;

  span_mean #(.W(8 + FRAC), .TOLERANCE(ONE / 8)) span_dut (
    .clk, .load(span_load), .window(span_window), .restart(span_restart), .bbpd(span_bbpd),
    .code(span_code), .mean(span_mean), .latest(span_latest), .ready(span_ready), .agree(span_agree)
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
  logic       lock_clear = 1'b1, lock_bbpd = 1'b0, lock_ready = 1'b0, lock_agree = 1'b1;
  logic       lock_window, lock_restart, lock_flag;
  logic [1:0] lock_gear;

  lock_detect lock_dut (
    .clk, .clear(lock_clear), .bbpd(lock_bbpd), .ready(lock_ready), .agree(lock_agree),
    .window(lock_window), .restart(lock_restart), .lock(lock_flag), .gear(lock_gear)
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
    check(lock_at == 63 && track_at == 193 && lock_flag && lock_gear == 2'd2, "lock and gear hold in tracking");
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
  // One loop a preset, each closed around its own phase model. The code the
  // DCO sees (bank and dither lines high) is compared with integral plus
  // proportional term, and the integral handed to each gear with the lock
  // code.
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

  logic [5:0]   case_rst_n = '0, case_bbpd = '0, case_gear;
  logic [127:0] case_fine[6];
  logic [1:0]   case_dith[6], case_state[6];
  int           case_integral[6], case_base[6];

  for (genvar n = 0; n < 6; n++) begin : cases
    logic lock_unused;

    pecsamp_ctrl_loop #(.PRESET(preset_of(n))) dut (
      .clk, .rst_n(case_rst_n[n]), .bbpd(case_bbpd[n]),
      .fine(case_fine[n]), .dith(case_dith[n]), .lock(lock_unused), .gear(case_gear[n])
    );

    assign case_integral[n] = int'(dut.filter.integral_q);
    assign case_base[n]     = int'(dut.filter.base_q);
    assign case_state[n]    = dut.gear_state;
  end

  // Mean of DCO code minus expected code, in 1/ONE steps, over one stretch
  function automatic real code_error(input longint seen, input longint expected, input int cycles);
    code_error = real'(seen * ONE - expected) / real'(cycles);
  endfunction

  function automatic bit bounded(input real value, input real limit);
    bounded = value <= limit && value >= -limit;
  endfunction

  task automatic test_code(input int n, input real lock_code, input real lead, input real step);
    real    theta = lead, middle_error, track_error, worst = 0.0, error[4];
    int     code = preset_of(n), middle_at = -1, track_at = -1, thermometer, expected, proportional;
    int     cycles[4] = '{0, 0, 0, 0};
    longint seen[4] = '{0, 0, 0, 0}, wanted[4] = '{0, 0, 0, 0};
    int     stretch;
    string  name;
    logic [1:0] state;

    case_rst_n[n] = 1'b0;
    case_bbpd[n] = 1'b0;
    tick();
    tick();
    case_rst_n[n] = 1'b1;
    tick();
    tick();

    for (int k = 0; k < 1600; k++) begin
      if (k == 80) theta += step;
      case_bbpd[n] = theta > 0.0;
      theta += (code - lock_code) * 0.8333 / 2.0;
      state = case_state[n];
      tick();
      code = ones({case_dith[n], case_fine[n]});
      theta += (code - lock_code) * 0.8333 / 2.0;

      // Expected code for this edge
      if (state != 2'd2) begin
        proportional = state == 2'd1 ? 1 : 8;
        thermometer = case_base[n] + (case_bbpd[n] ? -proportional : proportional);
        thermometer = thermometer < 0 ? 0 : thermometer > 127 ? 127 : thermometer;
        expected = thermometer * ONE + case_integral[n] - case_base[n] * ONE;
      end else
        expected = case_integral[n] + (case_bbpd[n] ? -ONE / 16 : ONE / 16);

      if (state == 2'd1 && middle_at < 0) begin
        middle_at = k;
        middle_error = real'(case_integral[n]) / ONE - lock_code;
      end
      if (state == 2'd2 && track_at < 0) begin
        track_at = k;
        track_error = real'(case_integral[n]) / ONE - lock_code;
      end

      // Stretches: acquisition, intermediate, 256 cycles after the shift to tracking, 256 from 600 after it
      if (middle_at < 0)                                      stretch = 0;
      else if (track_at < 0)                                  stretch = 1;
      else if (k - track_at < 256)                            stretch = 2;
      else if (k - track_at >= 600 && k - track_at < 856)     stretch = 3;
      else                                                    stretch = -1;
      if (stretch >= 0) begin
        seen[stretch] += code;
        wanted[stretch] += expected;
        cycles[stretch]++;
      end

      if (track_at >= 0 && (theta > worst || -theta > worst)) worst = theta > 0.0 ? theta : -theta;
    end

    foreach (error[s]) error[s] = cycles[s] > 0 ? code_error(seen[s], wanted[s], cycles[s]) / ONE : 1.0;
    name = $sformatf("preset %0d, lock code %0.3f, lead %0.0f ps, step %0.0f ps", preset_of(n), lock_code, lead, step);
    check(cycles[0] >= 128 && bounded(error[0], 1.0 / 64),
          $sformatf("%s: acquisition code error %0.4f over %0d cycles", name, error[0], cycles[0]));
    check(bounded(error[1], 1.0 / 64),
          $sformatf("%s: intermediate code error %0.4f over %0d cycles", name, error[1], cycles[1]));
    check(cycles[2] == 256 && bounded(error[2], 1.0 / 64),
          $sformatf("%s: code error after the shift %0.4f", name, error[2]));
    check(cycles[3] == 256 && bounded(error[3], 1.0 / 64),
          $sformatf("%s: code error in tracking %0.4f", name, error[3]));
    check(bounded(middle_error, 0.1875),
          $sformatf("%s: integral handed to the intermediate gear %0.4f from the lock code (at %0d)",
                    name, middle_error, middle_at));
    check(cycles[1] == 91,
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
        test_code(n, lock_code, -30.0 + 20.0 * fraction, 0.0);
        test_code(n, lock_code, 30.0 - 20.0 * fraction, 20.0);
      end
    end
  endtask

  // RUN
  int sdm_inputs[6] = '{0, 1, 1365, ONE, ONE + 2731, 2 * ONE - 1};

  initial begin
    test_therm();
    foreach (sdm_inputs[k]) test_sdm(sdm_inputs[k]);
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
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
