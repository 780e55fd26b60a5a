// Reset test of pecsamp_ctrl and of the fine loop alone: no unknown output on any edge once reset has been seen.
`timescale 1ns/1ps

module tb_reset;

  int passed = 0, failed = 0, unknown_edges = 0, unknown_loop = 0, unknown_ctrl = 0;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // CLOCKS
  // clk is the inverted reference. The divider stand-in runs its Johnson
  // state at 800 MHz times a rate set by the trim code, with a plateau
  // (rate 1) from code 20 to 40, so the searches have something to find.
  logic clk = 1'b0;
  always #5 clk = !clk;

  real  rate = 1.0;
  logic [1:0] ph = 2'b00;
  logic fb = 1'b0;
  bit   divider_held;

  always begin
    #(1.25 / rate);
    if (!divider_held) begin
      case (ph)
        2'b00: begin
          ph = 2'b01;
          fb <= #0.15 !fb;
        end
        2'b01:   ph = 2'b11;
        2'b11:   ph = 2'b10;
        default: ph = 2'b00;
      endcase
    end
  end

  // PECSAMP_CTRL
  logic         rst_n = 1'bx, bbpd = 1'bx;
  bit           trace;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]   paddr = '0;
  logic [31:0]  pwdata = '0, prdata;
  logic         en, div_reset, pready, pslverr, lock, irq;
  logic [4:0]   band;
  logic [127:0] fine;
  logic [1:0]   dith, gear;
  logic [5:0]   trim;
  logic [3:0]   state;

  pecsamp_ctrl dut (.*);

  always @(trim) rate = (trim >= 20 && trim <= 40) ? 1.0 : 1.0 + 0.025 * (real'(trim) - 30.0);
  always @(div_reset) divider_held = (div_reset === 1'b1);

  initial trace = $test$plusargs("trace");
  always @(state) if (trace)
    $display("%0t state %0d band %0d trim %0d plateau %0d..%0d count %0d preset %0d", $time, state, band, trim,
             dut.plateau_low, dut.plateau_high, dut.band_count, dut.band_preset);

  bit ctrl_armed = 1'b0;
  always @(posedge clk) if (ctrl_armed) begin
    #1;
    if ((^{en, div_reset, band, fine, dith, trim, prdata, pready, pslverr, lock, irq, gear, state}) === 1'bx) begin
      if (unknown_ctrl < 5)
        $display("unknown pecsamp_ctrl output at %0t: en %b div_reset %b band %b trim %b dith %b lock %b irq %b state %b",
                 $time, en, div_reset, band, trim, dith, lock, irq, state);
      unknown_ctrl++;
    end
  end

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
    @(negedge clk);
    psel = 1'b1;
    paddr = address;
    @(negedge clk);
    penable = 1'b1;
    #1;
    data = prdata;
    error = pslverr;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic pulse_reset();
    @(negedge clk) rst_n = 1'b0;
    #1;
    check(en === 1'b0 && div_reset === 1'b1, "en falls and div_reset rises at once on reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // FINE LOOP ALONE, ON A CYCLE MODEL
  logic         loop_rst_n = 1'bx;
  logic [127:0] loop_fine;
  logic [1:0]   loop_dith;
  logic         loop_lock, loop_gear;
  logic         loop_bbpd = 1'bx;
  bit           loop_armed = 1'b0;

  pecsamp_ctrl_loop #(.PRESET(64)) loop_dut (
    .clk, .rst_n(loop_rst_n), .bbpd(loop_bbpd), .fine(loop_fine), .dith(loop_dith), .lock(loop_lock), .gear(loop_gear)
  );

  always @(posedge clk) if (loop_armed) begin
    #1;
    if ((^{loop_fine, loop_dith, loop_lock, loop_gear}) === 1'bx) unknown_loop++;
  end

  function automatic int ones(input logic [129:0] lines);
    ones = 0;
    for (int k = 0; k < 130; k++) ones += lines[k];
  endfunction

  // Runs the loop around a phase model until the condition holds, then
  // pulses reset there and checks the preset comes back.
  task automatic loop_reset_at(input int condition, input string name);
    real theta = 25.0;
    int  code = 64, reached = -1;
    for (int k = 0; k < 2000 && reached < 0; k++) begin
      @(negedge clk);
      loop_bbpd = theta > 0.0;
      @(posedge clk);
      #1;
      code = ones({loop_dith, loop_fine});
      theta += (code - 64.4) * 0.8333;
      case (condition)
        0: if (loop_dut.core.averager.busy && k > 100) reached = k;  // a division under way
        1: if (loop_dut.gear_state == 2'd1) reached = k;            // the shift out of acquisition
        default: if (loop_gear) reached = k;                        // the shift to tracking
      endcase
    end
    check(reached >= 0, $sformatf("loop reached %s", name));
    @(negedge clk) loop_rst_n = 1'b0;
    loop_bbpd = 1'bx;
    repeat (3) @(posedge clk);
    #1;
    check(ones({loop_dith, loop_fine}) == 64 && !loop_lock && !loop_gear,
          $sformatf("reset during %s loads the preset and clears lock and gear", name));
    @(negedge clk) loop_rst_n = 1'b1;
  endtask

  // RUN
  logic [31:0] data;
  logic        error;

  initial begin
    // Loop: reset with the detector unknown, then pulses mid-division and at each shift
    #12 loop_rst_n = 1'b0;
    rst_n = 1'b0;
    @(posedge clk) loop_armed = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) loop_rst_n = 1'b1;
    loop_reset_at(0, "a span division");
    loop_reset_at(1, "the shift to the intermediate gear");
    loop_reset_at(2, "the shift to tracking");
    for (int k = 0; k < 400; k++) @(negedge clk) loop_bbpd = $urandom % 2;
    check(unknown_loop == 0, $sformatf("fine loop: %0d edges with unknown outputs", unknown_loop));

    // pecsamp_ctrl: held in reset with every input unknown until now
    @(posedge clk) ctrl_armed = 1'b1;
    @(negedge clk) bbpd = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Registers read back their reset values, and a bad address errs
    apb_read(8'h00, data, error);
    check(data == 32'h1 && !error, $sformatf("CTRL resets to run (%h)", data));
    apb_read(8'h24, data, error);
    check(data == {12'd0, 12'd125, 8'd32} && !error, $sformatf("GEAR resets to gain 125, timeout 32 (%h)", data));
    apb_read(8'h40, data, error);
    check(error, "unmapped address sets pslverr");

    // Pulse in the trim sweep, then in the band search, then in acquisition
    fork
      forever @(negedge clk) bbpd = $urandom % 2;
    join_none
    wait (state == 4'd2 && trim == 6'd30);
    pulse_reset();
    wait (state == 4'd5);
    repeat (100) @(negedge clk);
    pulse_reset();
    wait (state == 4'd8);
    repeat (300) @(negedge clk);
    pulse_reset();
    repeat (200) @(negedge clk);
    apb_write(8'h00, 32'h3);
    repeat (20) @(negedge clk);
    check(state == 4'd10 && band == 5'd16 && trim == 6'd32 && ones({2'b00, fine}) == 64,
          "manual mode puts the override codes out");
    pulse_reset();
    repeat (50) @(negedge clk);
    disable fork;

    check(unknown_ctrl == 0, $sformatf("pecsamp_ctrl: %0d edges with unknown outputs", unknown_ctrl));
    $display("unknown_outputs = %0d", unknown_ctrl + unknown_loop);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  // Every wait above is bounded by this
  initial begin
    #3ms;
    $display("FAIL reset bench timed out in state %0d", state);
    $display("unknown_outputs = %0d", unknown_ctrl + unknown_loop);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end

endmodule
