// First-order sigma-delta of the sub-step code onto two dither units.
`timescale 1ns/1ps

module sdm #(
  parameter int FRAC = 12,
  parameter int N    = 1   // residue cases an outcome
) (
  input  logic                   clk,
  input  logic                   load,         // clears the accumulator
  input  logic                   bbpd,         // selects the outcome at the flops
  input  logic [N-1:0][FRAC+1:0] first_slow,   // residue case k is first + second, 0 to 2 in fine steps
  input  logic [N-1:0][FRAC+1:0] second_slow,
  input  logic [N-1:0]           choice_slow,  // one-hot, for bbpd = 0
  input  logic signed [1:0]      units_slow,   // whole steps added to the chosen case, -1 to 1
  input  logic [N-1:0][FRAC+1:0] first_fast,
  input  logic [N-1:0][FRAC+1:0] second_fast,
  input  logic [N-1:0]           choice_fast,  // for bbpd = 1
  input  logic signed [1:0]      units_fast,
  output logic [1:0]             dith          // thermometer, dith[0] fills first
);

  logic [1:0][FRAC-1:0] accumulator;  // one copy for each outcome's adders

  // Lines for units + step, step -1, 0 or 1
  function automatic logic [1:0] lines_of(input logic [1:0] units, input logic [1:0] step);
    case (step)
      2'b01:   return {units == 2'd1, units != 2'd3};
      2'b11:   return {units == 2'd3, units != 2'd1};
      default: return {units == 2'd2, units != 2'd0};
    endcase
  endfunction

  // BOTH OUTCOMES
  // The accumulator is added to every case before the choice, because
  // the choice comes from the filter's compares late in the cycle, and each
  // sum is a carry-save layer and a carry-select adder, because a ripple
  // carry across the word does not fit the cycle at ss. Each sum is below 3
  // steps, so FRAC + 2 bits hold it exactly. Load takes the first
  // case alone and acts only at the choice, to keep it out of the adders.
  for (genvar b = 0; b < 2; b++) begin : outcome
    logic [N-1:0][FRAC+1:0] sums;
    logic [FRAC+1:0]        sum, loaded;
    logic [1:0]             step, units, lines;

    for (genvar k = 0; k < N; k++) begin : candidate
      logic [FRAC+1:0] first, second;

      assign first  = (b == 1) ? first_fast[k] : first_slow[k];
      assign second = (b == 1) ? second_fast[k] : second_slow[k];

      sum3 #(.W(FRAC + 2)) adder (.a((FRAC + 2)'(accumulator[b])), .b(first), .c(second), .sum(sums[k]));
    end

    assign loaded = (b == 1) ? first_fast[0] + second_fast[0] : first_slow[0] + second_slow[0];

    always_comb begin
      sum = '0;
      for (int k = 0; k < N; k++)
        if ((b == 1) ? choice_fast[k] : choice_slow[k]) sum = sum | sums[k];
      if (load) sum = loaded;
    end

    // A whole step moves only the units, so it is applied after the choice,
    // as a select among the three line sets rather than an add.
    assign step  = load ? 2'd0 : (b == 1) ? units_fast : units_slow;
    assign units = sum[FRAC+1:FRAC] + step;
    assign lines = lines_of(sum[FRAC+1:FRAC], step);
  end

  logic [FRAC-1:0] accumulator_next;
  logic [1:0]      lines_next;

  pick #(.W(FRAC + 2)) late (
    .select(bbpd),
    .low({load ? {FRAC{1'b0}} : outcome[0].sum[FRAC-1:0], outcome[0].lines}),
    .high({load ? {FRAC{1'b0}} : outcome[1].sum[FRAC-1:0], outcome[1].lines}),
    .out({accumulator_next, lines_next})
  );

  always_ff @(posedge clk) dith <= lines_next;

  for (genvar b = 0; b < 2; b++) begin : copy
    flops #(.W(FRAC)) bank (.clk, .d(accumulator_next), .q(accumulator[b]));
  end

  // CHECKS
  always @(posedge clk) if (load === 1'b0) begin
    assert (choice_slow != '0 && (choice_slow & (choice_slow - 1'b1)) == '0
            && choice_fast != '0 && (choice_fast & (choice_fast - 1'b1)) == '0) else $error("sdm choice not one-hot");
    assert ((bbpd ? outcome[1].units : outcome[0].units) != 2'd3) else $error("sdm input above 2");
  end

endmodule
