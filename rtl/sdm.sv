// First-order sigma-delta of the sub-step code onto two dither units.
`timescale 1ns/1ps

module sdm #(
  parameter int FRAC = 12
) (
  input  logic          clk,
  input  logic          load,     // clears the accumulator
  input  logic [FRAC:0] residue,  // 0 to 2 in fine steps
  output logic [1:0]    dith      // thermometer, dith[0] fills first
);

  logic [FRAC-1:0] accumulator;
  logic [FRAC+1:0] sum;
  logic [1:0]      units;

  assign sum   = (load ? '0 : {2'b00, accumulator}) + {1'b0, residue};
  assign units = sum[FRAC+1:FRAC];

  always_ff @(posedge clk) begin
    accumulator <= load ? '0 : sum[FRAC-1:0];
    dith        <= {units == 2'd2, units != 2'd0};
  end

  always @(posedge clk) if (load === 1'b0) assert (units != 2'd3) else $error("sdm input above 2");

endmodule
