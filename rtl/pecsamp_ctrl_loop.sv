// Fine-control loop of the DCO: PI filter, sigma-delta dither and lock detection.
`timescale 1ns/1ps

module pecsamp_ctrl_loop #(
  parameter int PRESET = 64  // fine code at reset, 1 to 128
) (
  input  logic         clk,    // inverted reference
  input  logic         rst_n,
  input  logic         bbpd,
  output logic [127:0] fine,
  output logic [1:0]   dith,
  output logic         lock,
  output logic         gear
);

  localparam int FRAC = 12;

  logic [1:0]      reset_sync;
  logic            load;
  logic [6:0]      code;
  logic [FRAC:0]   residue;
  logic [7+FRAC:0] integral, effective, mean, latest, handover;
  logic            ready, agree;
  logic [127:0]    fine_d;
  logic            window, restart;
  logic [1:0]      gear_state;  // 0 acquisition, 1 intermediate, 2 tracking

  // RESET
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign load = !reset_sync[1];

  // FILTER AND DITHER
  // bbpd settles 2 ns after the rising reference edge and is taken here on the
  // falling edge, so the path from the detector is a half-cycle path.
  pi_filter #(.FRAC(FRAC)) filter (
    .clk, .load, .preset(8'(PRESET)), .gear(gear_state), .bbpd, .mean(handover),
    .code, .residue, .effective, .integral
  );

  sdm #(.FRAC(FRAC)) modulator (.clk, .load, .residue, .dith);

  therm decoder (.code, .fine(fine_d));

  always_ff @(posedge clk) fine <= fine_d;

  // LOCK AND GEARS
  // Acquisition windows whose mean codes differ by more than 1/8 step are not
  // handed over. The intermediate gear starts from the average of the last two
  // acquisition windows, and tracking from the one intermediate window.
  span_mean #(.W(8 + FRAC), .TOLERANCE(1 << (FRAC - 3))) averager (
    .clk, .load, .window, .restart, .bbpd, .code(effective), .mean, .latest, .ready, .agree
  );

  lock_detect detector (
    .clk, .clear(load), .bbpd, .ready, .agree, .window, .restart, .lock, .gear(gear_state)
  );

  assign handover = gear_state[1] ? latest : mean;
  assign gear     = gear_state[1];

  initial assert (PRESET >= 1 && PRESET <= 128) else $fatal(1, "PRESET out of range");

endmodule
