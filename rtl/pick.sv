// Late select by the detector decision between two values formed a cycle ahead.
`timescale 1ns/1ps

// Kept as its own module through synthesis, so that the mapper cannot fold
// the select into the logic ahead of it and put bbpd deep into a cone.
(* keep_hierarchy *)
module pick #(
  parameter int W = 1
) (
  input  logic         select,
  input  logic [W-1:0] low,   // select = 0
  input  logic [W-1:0] high,  // select = 1
  output logic [W-1:0] out
);

  assign out = select ? high : low;

endmodule
