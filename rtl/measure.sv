// Frequency count over a window of reference cycles, after a settling wait.
`timescale 1ns/1ps

module measure (
  input  logic        clk,
  input  logic        clear,
  input  logic        start,
  input  logic [7:0]  settle,    // cycles before the window opens
  input  logic [7:0]  length,    // window in reference cycles
  input  logic [15:0] position,
  input  logic [15:0] edges,
  output logic        busy,
  output logic        done,      // one cycle, count and toggles valid
  output logic [15:0] count,     // divide-by-three output edges in the window, 8 x length when on rate
  output logic [15:0] toggles    // fb rising edges in the window
);

  logic [7:0]  remaining;
  logic        counting;
  logic [15:0] position_start, edges_start;

  // The start values follow the counts until the window opens, which keeps
  // the wide capture off the settling logic.
  always_ff @(posedge clk)
    if (!counting) begin
      position_start <= position;
      edges_start    <= edges;
    end

  always_ff @(posedge clk)
    if (clear) begin
      busy      <= 1'b0;
      counting  <= 1'b0;
      done      <= 1'b0;
      remaining <= '0;
      count     <= '0;
      toggles   <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        counting  <= 1'b0;
        remaining <= settle;
      end else if (busy && !counting) begin
        if (remaining == 8'd0) begin
          counting  <= 1'b1;
          remaining <= length - 8'd1;
        end else
          remaining <= remaining - 8'd1;
      end else if (busy) begin
        if (remaining == 8'd0) begin
          busy     <= 1'b0;
          counting <= 1'b0;
          done     <= 1'b1;
          count    <= position - position_start;
          toggles  <= edges - edges_start;
        end else
          remaining <= remaining - 8'd1;
      end
    end

endmodule
