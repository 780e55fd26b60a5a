// Sum of three words modulo 2^W, as a carry-save layer and a carry-select adder.
`timescale 1ns/1ps

module sum3 #(
  parameter int W = 14,
  parameter int G = 3    // bits a carry-select group
) (
  input  logic [W-1:0] a,
  input  logic [W-1:0] b,
  input  logic [W-1:0] c,
  output logic [W-1:0] sum
);

  localparam int GROUPS = (W + G - 1) / G;

  logic [W-1:0] half, carries;
  logic [GROUPS:0] carry;

  // CARRY-SAVE LAYER
  assign half    = a ^ b ^ c;
  assign carries = {(a[W-2:0] & b[W-2:0]) | (a[W-2:0] & c[W-2:0]) | (b[W-2:0] & c[W-2:0]), 1'b0};

  // CARRY SELECT
  // Each group above the first is summed for both carries in, and the
  // carry out of the group below picks one.
  assign carry[0] = 1'b0;

  for (genvar g = 0; g < GROUPS; g++) begin : group
    localparam int LOW   = g * G;
    localparam int WIDTH = (LOW + G > W) ? W - LOW : G;
    logic [WIDTH-1:0] sum0, sum1;
    logic             out0, out1;

    if (g == 0) begin : first
      ripple #(.W(WIDTH)) low (
        .a(half[LOW +: WIDTH]), .b(carries[LOW +: WIDTH]), .carry_in(1'b0), .sum(sum0), .carry_out(out0)
      );
      assign sum[LOW +: WIDTH] = sum0;
      assign carry[g + 1]      = out0;
    end else begin : select
      ripple #(.W(WIDTH)) without (
        .a(half[LOW +: WIDTH]), .b(carries[LOW +: WIDTH]), .carry_in(1'b0), .sum(sum0), .carry_out(out0)
      );
      ripple #(.W(WIDTH)) with_carry (
        .a(half[LOW +: WIDTH]), .b(carries[LOW +: WIDTH]), .carry_in(1'b1), .sum(sum1), .carry_out(out1)
      );
      assign sum[LOW +: WIDTH] = carry[g] ? sum1 : sum0;
      assign carry[g + 1]      = out0 || (carry[g] && out1);  // out1 is set wherever out0 is
    end
  end

endmodule
