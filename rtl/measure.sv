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
  logic        counting, closing;
  logic [15:0] position_start, edges_start;

  // The start values follow the counts until the window opens, which keeps
  // the wide capture off the settling logic.
  always_ff @(posedge clk)
    if (!counting) begin
      position_start <= position;
      edges_start    <= edges;
    end

  // Both bytes of each difference are taken on every edge, and the borrow
  // is applied in the cycle after the window closes, because a 16-bit
  // ripple subtraction does not fit the cycle at ss.
  logic [8:0] count_low, toggles_low;
  logic [7:0] count_high, toggles_high;

  always_ff @(posedge clk) begin
    count_low    <= {1'b0, position[7:0]} - {1'b0, position_start[7:0]};
    toggles_low  <= {1'b0, edges[7:0]} - {1'b0, edges_start[7:0]};
    count_high   <= position[15:8] - position_start[15:8];
    toggles_high <= edges[15:8] - edges_start[15:8];
  end

  always_ff @(posedge clk)
    if (clear) begin
      busy      <= 1'b0;
      counting  <= 1'b0;
      closing   <= 1'b0;
      done      <= 1'b0;
      remaining <= '0;
      count     <= '0;
      toggles   <= '0;
    end else begin
      done    <= 1'b0;
      closing <= 1'b0;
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
      end else if (busy && !closing) begin
        if (remaining == 8'd0) closing <= 1'b1;
        else remaining <= remaining - 8'd1;
      end else if (busy) begin
        busy     <= 1'b0;
        counting <= 1'b0;
        done     <= 1'b1;
        count    <= {count_low[8] ? count_high - 8'd1 : count_high, count_low[7:0]};
        toggles  <= {toggles_low[8] ? toggles_high - 8'd1 : toggles_high, toggles_low[7:0]};
      end
    end

endmodule
