// Ripple-carry adder kept as its own module through synthesis.
`timescale 1ns/1ps

// Synthesis would otherwise merge adders that feed one select into a single
// adder behind the select, which puts the select's inputs ahead of the carry
// chain.
(* keep_hierarchy *)
module ripple #(
  parameter int W = 4
) (
  input  logic [W-1:0] a,
  input  logic [W-1:0] b,
  input  logic         carry_in,
  output logic [W-1:0] sum,
  output logic         carry_out
);

  assign {carry_out, sum} = ({1'b0, a, 1'b1} + {1'b0, b, carry_in}) >> 1;

endmodule
