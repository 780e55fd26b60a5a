// Fine-control loop with the bank split into 32-line ports for ngspice's d_cosim.
`timescale 1ns/1ps

// d_cosim with Icarus carries only the low 32 bits of a wider port, so the
// 128 fine lines leave in four words, fine[127:96] first.
module pecsamp_ctrl_loop_cosim #(
  parameter int PRESET = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bbpd,
  output logic [31:0] fine3,
  output logic [31:0] fine2,
  output logic [31:0] fine1,
  output logic [31:0] fine0,
  output logic [1:0]  dith,
  output logic        lock,
  output logic        gear
);

  pecsamp_ctrl_loop #(.PRESET(PRESET)) loop (
    .clk, .rst_n, .bbpd, .fine({fine3, fine2, fine1, fine0}), .dith, .lock, .gear
  );

endmodule
