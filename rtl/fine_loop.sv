// Fine-control loop of the DCO: PI filter, sigma-delta dither, lock detection and the registered bank lines.
`timescale 1ns/1ps

module fine_loop #(
  parameter int FRAC  = 12,
  parameter bit PHASE = 1'b1  // lock_detect uses the phase count
) (
  input  logic            clk,
  input  logic            load,       // holds the preset and clears lock and gear
  input  logic [7:0]      preset,     // fine code while load is asserted, 1 to 128
  input  logic            bbpd,
  input  logic            hold,       // stay in the acquisition gear
  input  logic [7:0]      phase,      // from phase_count
  output logic [127:0]    fine,
  output logic [1:0]      dith,
  output logic            lock,
  output logic            loss,
  output logic [1:0]      gear,       // 0 acquisition, 1 intermediate, 2 tracking
  output logic [7+FRAC:0] integral,
  output logic [7+FRAC:0] effective   // code the bank lines carry now
);

  localparam logic [7+FRAC:0] LOW  = (8 + FRAC)'(1) << FRAC;
  localparam logic [7+FRAC:0] HIGH = (8 + FRAC)'(128) << FRAC;

  logic [127:0]    fine_slow, fine_fast, fine_next;
  logic [3:0][FRAC+1:0] first_slow, second_slow, first_fast, second_fast;
  logic [3:0]      choice_slow, choice_fast;
  logic signed [1:0] units_slow, units_fast;
  logic [7+FRAC:0] mean, latest, handover;
  logic            ready, agree, window, restart, at_end;

  // FILTER AND DITHER
  // bbpd settles 2 ns after the rising reference edge and is taken here on the
  // falling edge. It only selects between two codes formed a cycle ahead.
  pi_filter #(.FRAC(FRAC)) filter (
    .clk, .load, .preset, .gear, .bbpd, .mean(handover),
    .code_slow(), .code_fast(), .lines_slow(fine_slow), .lines_fast(fine_fast),
    .first_slow, .second_slow, .choice_slow, .units_slow, .first_fast, .second_fast, .choice_fast, .units_fast,
    .effective, .integral
  );

  sdm #(.FRAC(FRAC), .N(4)) modulator (
    .clk, .load, .bbpd, .first_slow, .second_slow, .choice_slow, .units_slow, .first_fast, .second_fast,
    .choice_fast, .units_fast, .dith
  );

  pick #(.W(128)) late (.select(bbpd), .low(fine_slow), .high(fine_fast), .out(fine_next));

  always_ff @(posedge clk) fine <= fine_next;

  // LOCK AND GEARS
  // Acquisition windows whose mean codes differ by more than half a step are
  // not handed over. The intermediate gear starts from the average of the
  // last two acquisition windows, and tracking from the one intermediate
  // window.
  span_mean #(.W(8 + FRAC), .TOLERANCE(1 << (FRAC - 1))) averager (
    .clk, .load, .window, .restart, .bbpd, .code(effective), .mean, .latest, .ready, .agree
  );

  assign at_end = (integral <= LOW) || (integral >= HIGH);

  lock_detect #(.PHASE(PHASE)) detector (
    .clk, .clear(load), .bbpd, .ready, .agree, .hold, .phase, .at_end,
    .window, .restart, .lock, .loss, .gear
  );

  // pi_filter registers the handover a cycle before the restart, while the
  // gear still shows the one being left.
  assign handover = (gear == 2'd0) ? mean : latest;

endmodule
