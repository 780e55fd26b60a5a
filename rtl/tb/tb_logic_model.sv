// Self-checking bench of pecsamp_ctrl closed around the real-number model, one case a run.
`timescale 1ns/1fs

module tb_logic_model;

  // DESIGN AND PLANT
  logic         start = 1'b0;
  logic         reference, clk, rst_n = 1'b1;
  logic         en, div_reset, bbpd, fb, lock, irq, pready, pslverr;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]   paddr = '0;
  logic [31:0]  pwdata = '0, prdata;
  logic [4:0]   band;
  logic [5:0]   trim;
  logic [127:0] fine;
  logic [1:0]   dith, ph, gear;
  logic [3:0]   state;

  ref_model source (.clock(reference), .start);

  pecsamp_model model (
    .en, .\ref (reference), .band, .fine, .dith, .trim, .div_reset, .bbpd_out(bbpd), .ph, .fb
  );

  pecsamp_ctrl ctrl (
    .clk, .rst_n, .bbpd, .fb, .ph, .en, .div_reset, .band, .fine, .dith, .trim,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr, .lock, .irq, .gear, .state
  );

  assign #0.010 clk = ~reference;

  // SEQUENCER STATES
  localparam logic [3:0] OFF       = 4'd0;
  localparam logic [3:0] TRIM      = 4'd2;
  localparam logic [3:0] BAND      = 4'd5;
  localparam logic [3:0] ACQUIRE   = 4'd8;
  localparam logic [3:0] TRACK     = 4'd9;
  localparam logic [3:0] TRIM_FAIL = 4'd11;
  localparam logic [3:0] BAND_FAIL = 4'd12;
  localparam logic [3:0] LOCK_FAIL = 4'd13;

  // BOOKKEEPING
  int           failures = 0, checks = 0, cycles = 0;
  real          target = 2.4e9;
  logic [127:0] name;  // case name; a string variable breaks Icarus's case on strings

  task automatic check(input bit condition, input string what);
    checks++;
    if (condition) $display("pass  %0s: %s", name, what);
    else begin
      failures++;
      $display("MISS  %0s: %s", name, what);
    end
  endtask

  always @(posedge clk) cycles++;

  // Unknown outputs and a lock flag that rises where it must not
  bit lock_forbidden = 1'b0, reset_seen = 1'b0;
  int lock_seen = 0, unknown_seen = 0;

  always @(negedge rst_n) reset_seen = 1'b1;

  // The dividers must leave reset within 1 ns after a falling edge of the
  // bench's own reference, which is where clk rises.
  realtime reference_fall = -100.0, release_delay, worst_release = 0.0;
  int      release_off_edge = 0, releases = 0, walk_seen = 0;

  always @(negedge reference) reference_fall = $realtime;
  always @(negedge div_reset) if (reset_seen) begin
    releases++;
    release_delay = $realtime - reference_fall;
    if (release_delay > worst_release) worst_release = release_delay;
    if (release_delay < 0.0 || release_delay > 1.0) release_off_edge++;
  end
  always @(state) if (state == 4'd4) walk_seen++;

  // Trim pass 1 runs at the preset band, 16
  int off_preset = 0;

  always @(posedge clk) if (state == TRIM && band != 5'd16) off_preset++;

  // LOCK_FAIL and retrims after the first acquisition
  bit acquired = 1'b0;
  int lock_fails = 0, retrims = 0;

  always @(state) begin
    if (state == ACQUIRE) acquired = 1'b1;
    if (state == LOCK_FAIL) lock_fails++;
    if (acquired && state == TRIM) retrims++;
  end

  always @(posedge clk) if (rst_n && reset_seen) begin
    #1;
    if ((^{en, div_reset, band, fine, dith, trim, lock, irq, gear, state}) === 1'bx) unknown_seen++;
    if (lock_forbidden && lock !== 1'b0) lock_seen++;
  end

  // APB
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk);
    {psel, pwrite, paddr, pwdata} = {1'b1, 1'b1, address, data};
    @(negedge clk) penable = 1'b1;
    @(negedge clk) {psel, penable, pwrite} = 3'b000;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk);
    {psel, pwrite, paddr} = {1'b1, 1'b0, address};
    @(negedge clk) penable = 1'b1;
    #1 data = prdata;
    @(negedge clk) {psel, penable} = 2'b00;
  endtask

  // Waits until the condition holds, at most limit reference cycles
  task automatic wait_for(input int what, input int limit, output int waited);
    waited = 0;
    while (waited < limit) begin
      case (what)
        0: if (state == TRACK && lock && gear == 2'd2) break;
        1: if (state == TRIM_FAIL || state == BAND_FAIL || state == LOCK_FAIL) break;
        2: if (state != TRACK) break;
        3: if (gear == 2'd1) break;
        5: if (state == TRIM && trim == 6'd6) break;
        6: if (state == BAND) break;
        7: if (state == ACQUIRE && lock) break;
        default: if (state == TRIM) break;
      endcase
      @(posedge clk);
      waited++;
    end
  endtask

  // PLANT FIGURES
  // The plateau that the model's window law gives at the DCO's rate, from
  // the model's own parameters.
  function automatic bit ring_locks_at(input int code, input real frequency, input real temp, input real ring_tc);
    real vreg, speed;
    vreg  = model.ldo.levels[code] + model.ldo.vreg_tc * temp;
    speed = (1.0 + model.div3.ring_slope * (vreg - model.div3.window_shift * model.div3.code_volts
                                            - model.div3.vreg_fit)) * (1.0 + ring_tc * temp);
    return model.div3.mode == 0 && vreg >= model.div3.vreg_min && speed > 0.0
        && frequency >= model.div3.window_low * speed && frequency <= model.div3.window_high * speed;
  endfunction

  function automatic bit ring_locks(input int code, input real frequency);
    return ring_locks_at(code, frequency, model.temp_step, model.div3.ring_tc);
  endfunction

  task automatic plateau_at(input real frequency, output int low, output int high);
    low = -1;
    high = -1;
    for (int code = 0; code < 64; code++)
      if (ring_locks(code, frequency)) begin
        if (low < 0) low = code;
        high = code;
      end
  endtask

  // The DCO step that puts the target midway between two bands at the
  // middle of the fine bank, from the model's band law.
  task automatic band_edge_step(output real step, output int below);
    real middle;
    below = 0;
    for (int code = 0; code < 31; code++)
      if (model.dco.band_frequency(code) <= target) below = code;
    middle = 0.5 * (model.dco.band_frequency(below) + model.dco.band_frequency(below + 1));
    step = target / middle - 1.0;
  endtask

  // START
  task automatic power_up();
    #1;
    model.ldo.tau = model.ldo.tau;  // knobs are set by the case before this
    rst_n = 1'b0;
    repeat (4) @(posedge reference);
    rst_n = 1'b1;
    // Shorter settling after each trim code: the regulator's time constant
    // is under 40 ns, so 16 cycles are four of them.
    apb_write(8'h20, {3'd0, 5'd4, 8'd2, 8'd8, 8'd16});
    // The model's bias is ready 50 ns after en, so the wait for vref is cut to 2 us.
    apb_write(8'h28, {11'd0, 5'd16, 16'd200});
  endtask

  // Tracking with lock, the trim at the centre of the model's plateau and the DCO on target
  task automatic check_tracking(input string when, input int waited);
    int low, high;
    check(state == TRACK && lock, $sformatf("%0s: tracking with lock (%0d cycles)", when, waited));
    plateau_at(model.dco.frequency, low, high);
    check(low > 0 && high < 63 && trim >= (low + high) / 2 - 1 && trim <= (low + high + 1) / 2 + 1,
          $sformatf("%0s: trim %0d at the centre of the model's plateau %0d..%0d", when, trim, low, high));
    check(model.dco.frequency > target * 0.999 && model.dco.frequency < target * 1.001,
          $sformatf("%0s: DCO at %0.4f GHz", when, model.dco.frequency * 1e-9));
  endtask

  // CASES
  int  waited, low, high, below, first_trim, trim_fail_reported = 0;
  real step, shift_codes, slowing;
  logic [31:0] data;
  int  held_cycles, held_unlocked;
  bit  held_acquiring;

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "tb_logic_model: +case=NAME is needed");
    source.step_edge = 0;
    start = 1'b1;

    case (name)
      "nominal": begin
        power_up();
        wait_for(0, 30000, waited);
        check(state == TRACK && lock, $sformatf("cold start reaches tracking with lock (%0d cycles)", waited));
        plateau_at(model.dco.frequency, low, high);
        check(low > 0 && high < 63 && trim >= (low + high) / 2 - 1 && trim <= (low + high + 1) / 2 + 1,
              $sformatf("trim %0d at the centre of the model's plateau %0d..%0d", trim, low, high));
        check(model.dco.frequency > target * 0.999 && model.dco.frequency < target * 1.001,
              $sformatf("DCO at %0.4f GHz", model.dco.frequency * 1e-9));
        repeat (300) @(posedge clk);
        check(state == TRACK && lock, "lock held for 300 cycles");
      end

      "no_lock", "stopped", "ratio6", "ratio2", "edge63": begin
        #1;
        case (name)
          "no_lock": model.div3.mode = 1;
          "stopped": model.div3.mode = 2;
          "ratio6":  model.div3.ratio = 6.0;
          "ratio2":  model.div3.ratio = 2.0;
          default: begin
            // Raise the window until the plateau at the preset band's rate
            // runs into code 63 with its lower edge inside the range.
            shift_codes = 0.0;
            do begin
              shift_codes += 0.5;
              model.div3.window_shift = shift_codes;
              plateau_at(model.dco.band_frequency(16), low, high);
            end while (high < 63 && shift_codes < 64.0);
            $display("note  %0s: window moved by %0.1f codes, plateau %0d..%0d", name, shift_codes, low, high);
          end
        endcase
        lock_forbidden = 1'b1;
        power_up();
        wait_for(1, 20000, waited);
        apb_read(8'h04, data);
        check(state == TRIM_FAIL && data[8] && irq,
              $sformatf("TRIM_FAIL reported in state, STATUS and irq (state %0d after %0d cycles)", state, waited));
        check(lock_seen == 0, $sformatf("lock never rises (%0d edges)", lock_seen));
        if (model.div3.mode == 1) begin
          trim_fail_reported = (state == TRIM_FAIL && data[8] && irq);
          $display("trim_fail_reported = %0d", trim_fail_reported);
        end
      end

      // DCO 6% fast: pass 1 centres the ring near 2.54 GHz, so the band must
      // walk down with the trim re-centred at each step.
      "walk": begin
        #1;
        model.dco.step = 0.06;
        power_up();
        wait_for(0, 40000, waited);
        plateau_at(model.dco.frequency, low, high);
        check(state == TRACK && lock && walk_seen > 0,
              $sformatf("tracking with lock after %0d walk steps (%0d cycles)", walk_seen, waited));
        check(trim >= low && trim <= high, $sformatf("trim %0d inside the model's plateau %0d..%0d", trim, low, high));
      end

      // The bank cannot reach the target: fine steps of 2 kHz with the
      // target midway between two bands.
      "outside": begin
        #1;
        band_edge_step(step, below);
        model.dco.step = step;
        model.dco.fine_step = 2e3;
        model.dco.dith_step = 2e3;
        lock_forbidden = 1'b1;
        power_up();
        wait_for(1, 40000, waited);
        check(state == LOCK_FAIL || state == BAND_FAIL,
              $sformatf("reported as LOCK_FAIL or BAND_FAIL (state %0d after %0d cycles)", state, waited));
        check(lock_seen == 0, $sformatf("lock never rises (%0d edges)", lock_seen));
      end

      // One fine step is tracked without loss of lock; 0.1% is relocked.
      "frequency_step": begin
        power_up();
        wait_for(0, 30000, waited);
        check(state == TRACK && lock, $sformatf("cold start reaches tracking (%0d cycles)", waited));
        model.dco.step = model.dco.fine_step / target;
        wait_for(2, 3000, waited);
        check(waited == 3000 && lock, "one fine step of DCO error is tracked without leaving tracking");
        model.dco.step = 0.001;
        wait_for(2, 3000, waited);
        wait_for(0, 6000, waited);
        check(state == TRACK && lock && model.dco.frequency > target * 0.9995 && model.dco.frequency < target * 1.0005,
              $sformatf("a 0.1%% step is back in tracking with lock after %0d cycles", waited));
      end

      // A 20 ps reference step 20 cycles into the intermediate gear's window
      "gear_step": begin
        power_up();
        wait_for(0, 30000, waited);
        check(state == TRACK && lock, $sformatf("cold start reaches tracking (%0d cycles)", waited));
        model.dco.step = 0.01;
        wait_for(2, 3000, waited);
        wait_for(3, 6000, waited);
        check(gear == 2'd1, $sformatf("relock from 1%% reaches the intermediate gear (%0d cycles)", waited));
        repeat (20) @(posedge clk);
        source.shift = 0.020;
        source.step_edge = source.count + 1;
        wait_for(0, 6000, waited);
        check(state == TRACK && lock, $sformatf("tracking with lock %0d cycles after the step", waited));
        repeat (300) @(posedge clk);
        check(state == TRACK && lock, "lock held for 300 cycles after that");
      end

      // Relocks from 1% on either side with the target midway between two
      // bands, each with the reference moved by a sixth of a period more.
      "band_edge": begin
        #1;
        band_edge_step(step, below);
        model.dco.step = step;
        power_up();
        wait_for(0, 30000, waited);
        check(state == TRACK && lock && (band == below || band == below + 1),
              $sformatf("cold start locks on band %0d with the target between %0d and %0d", band, below, below + 1));
        for (int k = 0; k < 6; k++) begin
          model.dco.step = step + ((k % 2) ? -0.01 : 0.01);
          wait_for(2, 3000, waited);
          wait_for(0, 6000, waited);
          source.shift = source.shift + 10.0 / 6.0;
          source.step_edge = source.count + 1;
          model.dco.step = step;
          wait_for(2, 3000, waited);
          wait_for(0, 6000, waited);
          check(state == TRACK && lock && (band == below || band == below + 1),
                $sformatf("start phase %0d/6: relock on band %0d after %0d cycles", k, band, waited));
        end
      end

      // The ring slows as the die warms 100 degC, by the least amount in
      // steps of 5% that leaves the trim found cold outside the window, so
      // the sequencer must trim again.
      "temperature": begin
        power_up();
        wait_for(0, 30000, waited);
        check(state == TRACK && lock, $sformatf("cold start reaches tracking (%0d cycles)", waited));
        first_trim = trim;
        slowing = 0.0;
        do slowing += 0.0005;
        while (ring_locks_at(trim, model.dco.frequency, 100.0, -slowing) && slowing < 0.003);
        $display("note  %0s: ring %0.0f%% slower", name, 100.0 * slowing * 100.0);
        model.div3.ring_tc = -slowing;
        model.temp_step = 100.0;
        wait_for(2, 3000, waited);
        wait_for(4, 20000, waited);
        check(state == TRIM, $sformatf("trim search rerun %0d cycles after loss of lock", waited));
        wait_for(0, 40000, waited);
        plateau_at(model.dco.frequency, low, high);
        check(state == TRACK && lock && trim != first_trim && trim >= low && trim <= high,
              $sformatf("tracking again at trim %0d (was %0d, plateau now %0d..%0d)", trim, first_trim, low, high));
      end

      // A restart at pass-1 code 6 must start a new sweep from code 0. The
      // power wait goes back to its reset value of 4000 cycles first, over
      // which a sweep left running would pass the plateau with the dividers
      // held.
      "restart_trim": begin
        power_up();
        wait_for(5, 20000, waited);
        check(state == TRIM && trim == 6'd6, $sformatf("pass 1 reaches code 6 (%0d cycles)", waited));
        apb_write(8'h28, {11'd0, 5'd16, 16'd4000});
        apb_write(8'h00, 32'h9);
        wait_for(0, 40000, waited);
        check_tracking("after a restart in trim pass 1", waited);
        check(off_preset == 0, $sformatf("trim pass 1 at the preset band (%0d edges off it)", off_preset));
      end

      // A restart 100 cycles into the band search of the cold start
      "restart_band": begin
        power_up();
        wait_for(6, 30000, waited);
        check(state == BAND, $sformatf("cold start reaches the band search (%0d cycles)", waited));
        repeat (100) @(posedge clk);
        apb_write(8'h28, {11'd0, 5'd16, 16'd4000});
        apb_write(8'h00, 32'h9);
        wait_for(0, 40000, waited);
        check_tracking("after a restart in the band search", waited);
        check(off_preset == 0, $sformatf("trim pass 1 at the preset band (%0d edges off it)", off_preset));
      end

      // run low at pass-1 code 6, 50 cycles off, then run high again
      "stop_start": begin
        power_up();
        wait_for(5, 20000, waited);
        apb_write(8'h28, {11'd0, 5'd16, 16'd4000});
        apb_write(8'h00, 32'h0);
        repeat (50) @(posedge clk);
        check(state == OFF && !en, $sformatf("run low powers down (state %0d, en %0b)", state, en));
        apb_write(8'h00, 32'h1);
        wait_for(0, 40000, waited);
        check_tracking("after a stop and start in trim pass 1", waited);
        check(off_preset == 0, $sformatf("trim pass 1 at the preset band (%0d edges off it)", off_preset));
      end

      // The loop held in acquisition for 1.5 times the time-out and released
      "hold": begin
        power_up();
        apb_write(8'h00, 32'h5);
        wait_for(7, 30000, waited);
        check(state == ACQUIRE && lock, $sformatf("held loop locks in acquisition (%0d cycles)", waited));
        held_cycles = 0;
        held_unlocked = 0;
        held_acquiring = 1'b1;
        repeat (3 * 64 * 32 / 2) begin
          @(posedge clk);
          held_cycles++;
          held_acquiring &= (state == ACQUIRE && gear == 2'd0);
          if (!lock) held_unlocked++;
        end
        check(held_acquiring && lock,
              $sformatf("held %0d cycles in acquisition, over the %0d-cycle time-out, locked at the end (%0d edges unlocked)",
                        held_cycles, 64 * 32, held_unlocked));
        apb_write(8'h00, 32'h1);
        wait_for(0, 6000, waited);
        check(state == TRACK && lock, $sformatf("released hold reaches tracking (%0d cycles)", waited));
        apb_read(8'h08, data);
        check(lock_fails == 0 && retrims == 0 && !data[4],
              $sformatf("no LOCK_FAIL and no retrim (%0d LOCK_FAIL states, %0d retrims, IRQ_STATUS 0x%02h)",
                        lock_fails, retrims, data[4:0]));
      end

      default: $fatal(1, "tb_logic_model: no case %0s", name);
    endcase

    check(unknown_seen == 0, $sformatf("no unknown output after reset (%0d edges)", unknown_seen));
    check(releases > 0 && release_off_edge == 0,
          $sformatf("dividers released within 1 ns after a falling reference edge (%0d of %0d off, latest %0.3f ns)",
                    release_off_edge, releases, worst_release));
    $display("case %0s: %0d checks, %0d missed, %0d cycles", name, checks, failures, cycles);
    $finish(0);
  end

endmodule
