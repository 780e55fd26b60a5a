// Register bank kept as its own module through synthesis.
`timescale 1ns/1ps

// Synthesis merges registers that load equal values, and one merged
// register can then drive dozens of loads. A bank of its own keeps each
// copy to the loads it was written for.
(* keep_hierarchy *)
module flops #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);

  always_ff @(posedge clk) q <= d;

endmodule
