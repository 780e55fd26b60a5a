// Adds 0 to 3 to a word, kept as its own module through synthesis.
`timescale 1ns/1ps

// Kept apart so that synthesis cannot fold a test on the word into the
// carry chain, which would put the test and the chain in series.
(* keep_hierarchy *)
module step_up #(
  parameter int W = 4
) (
  input  logic [W-1:0] a,
  input  logic [1:0]   add,
  output logic [W-1:0] sum
);

  assign sum = a + W'(add);

endmodule
