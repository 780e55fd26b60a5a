// Fine-control loop on its own, started from a fixed preset, for the behavioural and transistor loop decks.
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
  logic            load, loss;
  logic [1:0]      gear_state;  // 0 acquisition, 1 intermediate, 2 tracking
  logic [7+FRAC:0] integral, effective;

  // RESET
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign load = !reset_sync[1];

  // LOOP
  // Without the phase counter, lock rests on the detector's balance alone and
  // is held once the gear has left acquisition.
  fine_loop #(.FRAC(FRAC), .PHASE(1'b0)) core (
    .clk, .load, .preset(8'(PRESET)), .bbpd, .hold(1'b0), .phase(8'd0),
    .fine, .dith, .lock, .loss, .gear(gear_state), .integral, .effective
  );

  assign gear = gear_state[1];

  initial assert (PRESET >= 1 && PRESET <= 128) else $fatal(1, "PRESET out of range");

endmodule
