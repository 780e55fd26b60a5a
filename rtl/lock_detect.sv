// Lock and loss of lock from the detector's balance and the feedback phase, and the gear shifts they trigger.
`timescale 1ns/1ps

module lock_detect #(
  parameter int BALANCE = 3,    // largest |ones - 32| in a balanced window
  parameter int RUN     = 4,    // longest run of equal decisions in it
  parameter bit PHASE   = 1'b1  // lock also needs the phase count, loss of lock follows it
) (
  input  logic       clk,
  input  logic       clear,
  input  logic       bbpd,
  input  logic       ready,    // span mean of the last window is valid
  input  logic       agree,    // and the two last windows gave close codes
  input  logic       hold,     // stay in acquisition
  input  logic [7:0] phase,    // unwrapped feedback phase, 1.25 ns counts, modulo 256
  input  logic       at_end,   // integral at an end of the bank
  output logic       window,   // last cycle of the window
  output logic       restart,  // span starts again, the shift to the intermediate gear and the cycle after
  output logic       lock,
  output logic       loss,     // held until clear
  output logic [1:0] gear      // 0 acquisition, 1 intermediate, 2 tracking
);

  localparam logic [1:0] ACQUISITION  = 2'd0;
  localparam logic [1:0] INTERMEDIATE = 2'd1;
  localparam logic [1:0] TRACKING     = 2'd2;

  logic [5:0] cycle, run;
  logic [6:0] ones;
  logic       bbpd_q, steady, lock_previous;
  logic       spanning, clean, closed, shift, opening;
  logic       phase_steady;
  logic [7:0] phase_first, lock_phase, first_low, first_high;
  logic signed [7:0] offset, offset_low, offset_high, low_now, high_now, lock_low, lock_high;
  logic signed [7:0] span, span_q;
  logic       new_low, new_high;

  // WINDOW OF 64 DECISIONS
  // A phase transient inside the window shows as a run longer than the
  // acquisition limit cycle's, and it would bias the mean code handed to the
  // next gear, so such a window is not balanced whatever its count.
  assign window = (cycle == 6'd63);

  // The detector settles 7 ns after this clock edge, so every register that
  // the decision reaches is formed here for both decisions, and bbpd only
  // selects.
  for (genvar b = 0; b < 2; b++) begin : outcome
    logic [5:0] run_d;
    logic [6:0] ones_d;
    logic       short_run, balanced, rising;
    logic [5:0] run_next;
    logic [6:0] ones_next;
    logic       bbpd_next, steady_next, spanning_next, clean_next, lock_next, closed_next;

    assign ones_d    = ones + 7'(b);
    assign run_d     = (1'(b) != bbpd_q) ? 6'd1 : (run == 6'd63) ? run : run + 6'd1;
    assign short_run = (run_d <= 6'(RUN));
    assign balanced  = steady && short_run && phase_steady
                    && (ones_d >= 7'(32 - BALANCE)) && (ones_d <= 7'(32 + BALANCE));
    assign rising    = (b == 1) && !bbpd_q;

    always_comb begin
      ones_next = clear || window || shift ? 7'd0 : ones_d;
      run_next  = clear ? 6'd0 : run_d;
      bbpd_next = !clear && ((b == 1) || restart);

      if (clear || window || restart) begin
        steady_next   = 1'b1;
        spanning_next = 1'b0;
        clean_next    = 1'b1;
      end else begin
        steady_next   = steady && short_run;
        spanning_next = spanning || rising;
        clean_next    = clean && (short_run || !spanning);
      end

      lock_next   = clear ? 1'b0 : (window && gear == ACQUISITION) ? balanced : lock;
      closed_next = !clear && (closed || (gear == INTERMEDIATE && window && spanning && clean && short_run));
    end
  end

  // The intermediate gear opens its window with the phase left by the
  // acquisition limit cycle, so only the span from the first early-to-late
  // flip, which is what span_mean averages, is held to the run limit. The
  // two decisions after the shift still see the acquisition gear's last code
  // of ±8 steps, so bbpd_q is held high for them to keep either from opening
  // the span.
  assign restart = shift || opening;

  logic [5:0] run_next;
  logic [6:0] ones_next;
  logic       bbpd_next, steady_next, spanning_next, clean_next, lock_next, closed_next;

  pick #(.W(19)) late (
    .select(bbpd),
    .low({outcome[0].run_next, outcome[0].ones_next, outcome[0].bbpd_next, outcome[0].steady_next,
          outcome[0].spanning_next, outcome[0].clean_next, outcome[0].lock_next, outcome[0].closed_next}),
    .high({outcome[1].run_next, outcome[1].ones_next, outcome[1].bbpd_next, outcome[1].steady_next,
           outcome[1].spanning_next, outcome[1].clean_next, outcome[1].lock_next, outcome[1].closed_next}),
    .out({run_next, ones_next, bbpd_next, steady_next, spanning_next, clean_next, lock_next, closed_next})
  );

  always_ff @(posedge clk) begin
    cycle    <= (clear || shift) ? '0 : cycle + 6'd1;
    run      <= run_next;
    ones     <= ones_next;
    bbpd_q   <= bbpd_next;
    steady   <= steady_next;
    spanning <= spanning_next;
    clean    <= clean_next;
    lock     <= lock_next;
    closed   <= closed_next;
  end

  // PHASE IN THE WINDOW
  // The feedback phase is read to 1.25 ns, and a locked loop samples it at a
  // divider edge, so one count of wander is normal. A window whose phase
  // spans more than two counts is not balanced. The flag is registered, so
  // the window's last sample counts towards the next window.
  // The phases at both ends are kept beside the offsets, so a new end is
  // found from one subtraction against the phase at that end rather than a
  // subtraction and a compare, and the same differences give the span
  // (modulo 256).
  logic signed [7:0] above_low, below_high;

  assign offset     = phase - phase_first;
  assign above_low  = phase - first_low;
  assign below_high = first_high - phase;
  assign new_low    = above_low < 0;
  assign new_high   = below_high < 0;
  assign low_now    = new_low ? offset : offset_low;
  assign high_now   = new_high ? offset : offset_high;
  assign span       = new_high ? above_low : new_low ? below_high : span_q;

  // Each candidate span is tested before the select, which leaves only the
  // select on the flag's path.
  function automatic logic near(input logic signed [7:0] value);
    return value[7] || (value[6:2] == 5'd0 && !(value[1] && value[0]));  // value <= 2
  endfunction

  always_ff @(posedge clk)
    if (clear || window || restart) begin
      phase_first  <= phase;
      first_low    <= phase;
      first_high   <= phase;
      offset_low   <= '0;
      offset_high  <= '0;
      span_q       <= '0;
      phase_steady <= 1'b1;
    end else begin
      if (new_low) first_low <= phase;
      if (new_high) first_high <= phase;
      offset_low   <= low_now;
      offset_high  <= high_now;
      span_q       <= span;
      phase_steady <= !PHASE || (new_high ? near(above_low) : new_low ? near(below_high) : near(span_q));
    end

  // LOCK AND GEAR
  // Lock is re-judged at every window end in acquisition and held after it.
  // The intermediate gear starts only after two balanced windows in a row
  // whose mean codes agree, because a reference phase step inside a window
  // can leave it balanced while its mean code is off by half a step.
  // Tracking starts once the span mean of a clean intermediate window is
  // ready.
  assign shift = !clear && !hold && (gear == ACQUISITION) && lock && lock_previous && ready && agree;

  always_ff @(posedge clk) begin
    if (clear) begin
      lock_previous <= 1'b0;
      gear          <= ACQUISITION;
      opening       <= 1'b0;
      lock_phase    <= '0;
      lock_low      <= '0;
      lock_high     <= '0;
    end else begin
      opening <= shift;
      if (window && gear == ACQUISITION) begin
        lock_previous <= lock;
        lock_phase    <= phase_first;
        lock_low      <= low_now;
        lock_high     <= high_now;
      end

      case (gear)
        ACQUISITION:  if (shift) gear <= INTERMEDIATE;
        INTERMEDIATE: if (closed && ready) gear <= TRACKING;
        default: ;
      endcase
    end
  end

  // LOSS OF LOCK
  // Once the gear has left acquisition, a phase that moves two counts past
  // the range of the lock window is loss of lock, and so is an integral at
  // an end of the bank in tracking.
  //
  // The bounds are formed a cycle after the lock window that sets them, and
  // the gear leaves acquisition only windows later, so the phase needs one
  // subtraction against each bound (modulo 256).
  logic [7:0]        floor, ceiling;
  logic signed [7:0] below_floor, above_ceiling;

  always_ff @(posedge clk) begin
    floor   <= lock_phase + 8'(lock_low) - 8'd1;
    ceiling <= lock_phase + 8'(lock_high) + 8'd1;
  end

  assign below_floor   = phase - floor;
  assign above_ceiling = ceiling - phase;

  always_ff @(posedge clk)
    if (clear) loss <= 1'b0;
    else if (PHASE && gear != ACQUISITION && (below_floor < 0 || above_ceiling < 0)) loss <= 1'b1;
    else if (gear == TRACKING && at_end) loss <= 1'b1;

  // CHECKS
  always @(posedge clk) if (clear === 1'b0) begin
    assert (gear != 2'd3) else $error("gear state 3");
    assert (gear == ACQUISITION || lock) else $error("gear left acquisition without lock");
  end

endmodule
