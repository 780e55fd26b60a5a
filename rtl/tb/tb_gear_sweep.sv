// Gear-handover sweep of the fine loop on a cycle model: lock codes, start phases and reference steps.
`timescale 1ns/1ps

module tb_gear_sweep;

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

  // One loop a preset, so that every lock code starts less than a step from it
  logic [1:0]   rst_n = '0, bbpd = '0, gear, lock;
  logic [127:0] fine[2];
  logic [1:0]   dith[2];

  pecsamp_ctrl_loop #(.PRESET(64)) low_loop (
    .clk, .rst_n(rst_n[0]), .bbpd(bbpd[0]), .fine(fine[0]), .dith(dith[0]), .lock(lock[0]), .gear(gear[0])
  );

  pecsamp_ctrl_loop #(.PRESET(65)) high_loop (
    .clk, .rst_n(rst_n[1]), .bbpd(bbpd[1]), .fine(fine[1]), .dith(dith[1]), .lock(lock[1]), .gear(gear[1])
  );

  // ONE START
  // The phase advances by per_step ps a cycle for each step of frequency
  // error, half a cycle after the decision. mode 0 has no reference step,
  // mode 1 a 20 ps step at cycle 80, mode 2 one 20 cycles after the loop
  // leaves acquisition, inside the intermediate gear's window.
  task automatic run(input real per_step, input real lock_code, input real lead, input int mode,
                     output real worst, output real code_error, output int track_at);
    int  n = lock_code < 64.95 ? 0 : 1;
    int  code = n == 0 ? 64 : 65, middle_at = -1, count = 0;
    real theta = lead;
    longint total = 0;
    worst = 0.0;
    track_at = -1;
    rst_n[n] = 1'b0;
    tick();
    tick();
    rst_n[n] = 1'b1;
    tick();
    tick();
    for (int k = 0; k < 2000; k++) begin
      if ((mode == 1 && k == 80) || (mode == 2 && middle_at >= 0 && k == middle_at + 20)) theta += 20.0;
      bbpd[n] = theta > 0.0;
      theta += (code - lock_code) * per_step / 2.0;
      tick();
      code = ones({dith[n], fine[n]});
      theta += (code - lock_code) * per_step / 2.0;
      if (middle_at < 0 && (n == 0 ? low_loop.gear_state : high_loop.gear_state) == 2'd1) middle_at = k;
      if (track_at < 0 && gear[n]) track_at = k;
      if (track_at >= 0) begin
        if (theta > worst || -theta > worst) worst = theta > 0.0 ? theta : -theta;
        if (k - track_at < 256) begin
          total += code;
          count++;
        end
      end
    end
    code_error = count > 0 ? real'(total) / count - lock_code : 99.0;
  endtask

  // SWEEP
  real steps_hz[4] = '{176e3, 200e3, 206e3, 251e3};
  string modes[3] = '{"none", "20 ps at cycle 80", "20 ps in the intermediate window"};

  initial begin
    real worst, error, row_worst, row_error, per_step;
    int  track_at, starts, held, first, last, never;
    $display("| Fine step | Reference step | Starts | Within 10 ps from the shift to tracking | Worst phase in tracking | Worst mean code error, first 256 tracking cycles | First tracking cycle |");
    $display("|---|---|---|---|---|---|---|");
    foreach (steps_hz[s]) begin
      per_step = 10e-9 * steps_hz[s] / 2.4e9 * 1e12;  // ps a cycle for one step at 2.4 GHz
      for (int mode = 0; mode < 3; mode++) begin
        starts = 0;
        held = 0;
        never = 0;
        row_worst = 0.0;
        row_error = 0.0;
        first = 1 << 30;
        last = -1;
        for (int tenth = 0; tenth < 20; tenth += 2)
          for (int lead = -40; lead <= 40; lead += 20) begin
            run(per_step, 64.0 + 0.1 * tenth, real'(lead), mode, worst, error, track_at);
            starts++;
            if (track_at < 0) never++;
            else begin
              if (worst < 10.0) held++;
              if (worst > row_worst) row_worst = worst;
              if (error > row_error || -error > row_error) row_error = error > 0.0 ? error : -error;
              if (track_at < first) first = track_at;
              if (track_at > last) last = track_at;
            end
          end
        $display("| %0.0f kHz | %0s | %0d | %0d | %0.2f ps | %0.3f step | %0d to %0d%0s |", steps_hz[s] * 1e-3,
                 modes[mode], starts, held, row_worst, row_error, first, last,
                 never > 0 ? $sformatf(", %0d never", never) : "");
      end
    end
    $finish(0);
  end

endmodule
