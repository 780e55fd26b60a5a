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
  logic            pi_load = 1'b1, pi_gear = 1'b0, pi_bbpd = 1'b0;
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
    pi_gear = 1'b0;
    pi_bbpd = 1'b0;
    pi_mean = '0;
    pi_load = 1'b1;
    tick();
    tick();
    pi_load = 1'b0;
  endtask

  task automatic test_ramp(input bit gear, input bit bbpd, input int step, input int cycles);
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

    // Ki in both gears
    test_ramp(1'b0, 1'b0, ONE / 4, 16);
    test_ramp(1'b0, 1'b1, ONE / 4, 16);
    pi_mean = pi_integral;
    pi_gear = 1'b1;
    tick();
    check(pi_integral == pi_mean, "shift to tracking restarts the integral from the mean");
    test_ramp(1'b1, 1'b0, ONE / 1024, 200);
    test_ramp(1'b1, 1'b1, ONE / 1024, 200);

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
    for (int gear = 0; gear < 2; gear++) begin
      pi_reset(64);
      if (gear) begin
        pi_mean = pi_integral;
        pi_gear = 1'b1;
        tick();
      end
      exact = 1'b1;
      for (int k = 0; k < 1000; k++) begin
        pi_bbpd = $urandom % 2;
        #1;
        expected = pi_effective;
        tick();
        proportional = gear ? ONE / 16 : 8 * ONE;
        if (expected != int'(pi_integral) + (pi_bbpd ? -proportional : proportional)) exact = 1'b0;
      end
      check(exact, $sformatf("code + residue equals integral + proportional term (gear %0d)", gear));
    end

    // Thermometer holds still in tracking
    pi_reset(50);
    pi_mean = pi_integral + ONE / 3;
    pi_gear = 1'b1;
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
  logic            span_load = 1'b1, span_window = 1'b0, span_bbpd = 1'b0, span_ready, span_agree;
  logic [7+FRAC:0] span_code, span_mean;

  span_mean #(.W(8 + FRAC), .TOLERANCE(ONE / 8)) span_dut (
    .clk, .load(span_load), .window(span_window), .bbpd(span_bbpd), .code(span_code),
    .mean(span_mean), .ready(span_ready), .agree(span_agree)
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
    check(ready_at >= 0 && ready_at < 30, "span mean ready within 30 cycles of the window");
    check(span_agree == (offset <= ONE / 8), $sformatf("windows %0d/%0d apart %0s", offset, ONE,
                                                        offset <= ONE / 8 ? "agree" : "disagree"));
  endtask

  // LOCK DETECTOR
  logic lock_clear = 1'b1, lock_bbpd = 1'b0, lock_ready = 1'b0, lock_agree = 1'b1;
  logic lock_window, lock_flag, lock_gear;

  lock_detect lock_dut (
    .clk, .clear(lock_clear), .bbpd(lock_bbpd), .ready(lock_ready), .agree(lock_agree),
    .window(lock_window), .lock(lock_flag), .gear(lock_gear)
  );

  task automatic lock_run(input int pattern, input int cycles, output int lock_at, output int gear_at);
    lock_clear = 1'b1;
    lock_ready = 1'b1;
    lock_bbpd = 1'b0;
    tick();
    lock_clear = 1'b0;
    lock_at = -1;
    gear_at = -1;
    for (int k = 0; k < cycles; k++) begin
      case (pattern)
        0: lock_bbpd = k[0];                         // alternating
        1: lock_bbpd = 1'b0;                         // stuck
        2: lock_bbpd = (k == 20) ? 1'b1 : (k > 20 && k < 26) ? 1'b0 : k[1];  // a run of 5 in window 0
        3: lock_bbpd = (k % 64 < 8) ? 1'b1 : k[0];   // 36 of 64 late
        4: lock_bbpd = (k < 150) ? k[0] : 1'b1;      // locks, then a long run
        6: lock_bbpd = (k == 80) ? k[0] : (k > 80 && k < 86) ? 1'b1 : k[0];  // a run of 5 in window 1
        default: lock_bbpd = k[2];                   // runs of 4
      endcase
      tick();
      if (lock_flag && lock_at < 0) lock_at = k;
      if (lock_gear && gear_at < 0) gear_at = k;
    end
  endtask

  task automatic test_lock();
    int lock_at, gear_at;
    lock_run(0, 200, lock_at, gear_at);
    check(lock_at == 63 && gear_at == 128, $sformatf("balanced window locks at 63, shifts after the second (%0d, %0d)",
                                                     lock_at, gear_at));
    lock_run(6, 300, lock_at, gear_at);
    check(gear_at == 256, $sformatf("a spoilt window between balanced ones delays the shift (%0d)", gear_at));
    lock_agree = 1'b0;
    lock_run(0, 300, lock_at, gear_at);
    lock_agree = 1'b1;
    check(lock_at == 63 && gear_at < 0, "balanced windows with disagreeing means never shift");
    lock_run(5, 200, lock_at, gear_at);
    check(lock_at == 63, "runs of 4 still lock");
    lock_run(1, 300, lock_at, gear_at);
    check(lock_at < 0 && gear_at < 0, "stuck detector never locks");
    lock_run(2, 200, lock_at, gear_at);
    check(lock_at == 127, $sformatf("a run of 5 spoils its window (lock at %0d)", lock_at));
    lock_run(3, 300, lock_at, gear_at);
    check(lock_at < 0, "36 of 64 is not balanced");
    lock_run(4, 300, lock_at, gear_at);
    check(lock_at == 63 && gear_at == 128 && lock_flag && lock_gear, "lock and gear hold in tracking");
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
  // proportional term, and the integral handed to the tracking gear with the
  // lock code.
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
  logic [1:0]   case_dith[6];
  int           case_integral[6], case_base[6];

  for (genvar n = 0; n < 6; n++) begin : cases
    logic lock_unused;

    pecsamp_ctrl_loop #(.PRESET(preset_of(n))) dut (
      .clk, .rst_n(case_rst_n[n]), .bbpd(case_bbpd[n]),
      .fine(case_fine[n]), .dith(case_dith[n]), .lock(lock_unused), .gear(case_gear[n])
    );

    assign case_integral[n] = int'(dut.filter.integral_q);
    assign case_base[n]     = int'(dut.filter.base_q);
  end

  // Mean of DCO code minus expected code, in 1/ONE steps, over one stretch
  function automatic real code_error(input longint seen, input longint expected, input int cycles);
    code_error = real'(seen * ONE - expected) / real'(cycles);
  endfunction

  task automatic test_code(input int n, input real lock_code, input real lead, input real step);
    real    theta = lead, ideal;
    int     code = preset_of(n), shift_at = -1, restart = 0, thermometer, expected;
    int     acquisition = 0, first = 0, steady = 0;
    longint seen[3] = '{0, 0, 0}, wanted[3] = '{0, 0, 0};
    real    worst = 0.0;
    string  name;
    logic   gear;

    case_rst_n[n] = 1'b0;
    case_bbpd[n] = 1'b0;
    tick();
    tick();
    case_rst_n[n] = 1'b1;
    tick();
    tick();

    for (int k = 0; k < 1400; k++) begin
      if (k == 80) theta += step;
      case_bbpd[n] = theta > 0.0;
      theta += (code - lock_code) * 0.8333 / 2.0;
      gear = case_gear[n];
      tick();
      code = ones({case_dith[n], case_fine[n]});
      theta += (code - lock_code) * 0.8333 / 2.0;

      // Expected code for this edge
      if (!gear) begin
        thermometer = case_base[n] + (case_bbpd[n] ? -8 : 8);
        thermometer = thermometer < 0 ? 0 : thermometer > 127 ? 127 : thermometer;
        expected = thermometer * ONE + case_integral[n] - case_base[n] * ONE;
      end else
        expected = case_integral[n] + (case_bbpd[n] ? -ONE / 16 : ONE / 16);

      if (gear && shift_at < 0) begin
        shift_at = k;
        restart = case_integral[n];
      end

      if (shift_at < 0) begin
        seen[0] += code;
        wanted[0] += expected;
        acquisition++;
      end else if (k - shift_at < 256) begin
        seen[1] += code;
        wanted[1] += expected;
        first++;
      end else if (k - shift_at >= 600 && k - shift_at < 856) begin
        seen[2] += code;
        wanted[2] += expected;
        steady++;
      end
      if (shift_at >= 0 && k - shift_at >= 100 && (theta > worst || -theta > worst))
        worst = theta > 0.0 ? theta : -theta;
    end

    name = $sformatf("preset %0d, lock code %0.3f, lead %0.0f ps, step %0.0f ps", preset_of(n), lock_code, lead, step);
    check(acquisition >= 128 && code_error(seen[0], wanted[0], acquisition) <= ONE / 64 &&
          code_error(seen[0], wanted[0], acquisition) >= -ONE / 64,
          $sformatf("%s: acquisition code error %0.4f over %0d cycles", name,
                    code_error(seen[0], wanted[0], acquisition) / ONE, acquisition));
    check(first == 256 && code_error(seen[1], wanted[1], first) <= ONE / 64 &&
          code_error(seen[1], wanted[1], first) >= -ONE / 64,
          $sformatf("%s: code error after the shift %0.4f", name, code_error(seen[1], wanted[1], first) / ONE));
    check(steady == 256 && code_error(seen[2], wanted[2], steady) <= ONE / 64 &&
          code_error(seen[2], wanted[2], steady) >= -ONE / 64,
          $sformatf("%s: code error in tracking %0.4f", name, code_error(seen[2], wanted[2], steady) / ONE));
    ideal = real'(restart) / ONE - lock_code;
    check(ideal <= 0.1875 && ideal >= -0.1875,
          $sformatf("%s: integral handed over %0.4f from the lock code (shift at %0d)", name, ideal, shift_at));
    check(worst < 10.0, $sformatf("%s: phase within 10 ps from 100 cycles after the shift (%0.2f ps)", name, worst));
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
