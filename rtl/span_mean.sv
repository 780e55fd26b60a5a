// Mean effective code over the whole limit-cycle periods of a lock window.
`timescale 1ns/1ps

module span_mean #(
  parameter int W         = 20,  // unsigned fixed point, FRAC fractional bits as given
  parameter int TOLERANCE = 512  // largest difference of agreeing windows, same units
) (
  input  logic         clk,
  input  logic         load,
  input  logic         window,  // last cycle of a lock window
  input  logic         restart, // the span starts again, the division goes on
  input  logic         bbpd,
  input  logic [W-1:0] code,    // mean effective code of this cycle
  output logic [W-1:0] mean,     // average of the last two windows' spans
  output logic [W-1:0] latest,   // the last window's span alone
  output logic         ready,    // mean is valid
  output logic         agree     // the two spans are within TOLERANCE
);

  // The span runs from the first to the last early-to-late flip of the
  // detector in the window. The phase has just crossed zero at both ends, so
  // the mean over it is the code that holds the frequency, to within one
  // cycle's phase step over the span. A phase step of the reference inside
  // the span breaks this (20 ps over a 50-cycle span biases it by half a
  // fine step), and the decisions alone cannot show it. The result is
  // therefore compared with the previous window's, and their average is
  // handed on only when they agree.

  localparam int D = W + 6;  // up to 63 cycles of code

  logic         bbpd_q, started, flip;
  logic [D-1:0] total, span_total;
  logic [5:0]   count, span_count;

  assign flip = bbpd && !bbpd_q;

  // SPAN
  always_ff @(posedge clk) begin
    bbpd_q <= load ? 1'b0 : bbpd || restart;  // as in lock_detect
    if (load || window || restart) begin
      started    <= 1'b0;
      total      <= '0;
      count      <= '0;
      span_total <= '0;
      span_count <= '0;
    end else begin
      if (flip) begin
        started    <= 1'b1;
        span_total <= total;
        span_count <= count;
      end
      if (flip || started) begin
        total <= total + D'(code);
        count <= count + 6'd1;
      end
    end
  end

  // DIVISION
  // Restoring division, one quotient bit a cycle, so the mean is ready D
  // cycles after the window closes.
  logic [5:0]   divisor;
  logic [6:0]   remainder, trial;
  logic [D-1:0] quotient;
  logic [5:0]   steps;
  logic         busy, last_valid;
  logic [W-1:0] last, difference;
  logic [W:0]   average;

  assign trial = {remainder[5:0], quotient[D-1]};

  always_ff @(posedge clk) begin
    if (load) begin
      busy       <= 1'b0;
      ready      <= 1'b0;
      quotient   <= '0;
      steps      <= '0;
      last       <= '0;
      last_valid <= 1'b0;
    end else if (window) begin
      last       <= W'(quotient);
      last_valid <= ready;
      ready      <= 1'b0;
      busy      <= (span_count != 6'd0);
      divisor   <= span_count;
      quotient  <= span_total;
      remainder <= '0;
      steps     <= 6'(D);
    end else if (busy) begin
      if (trial >= {1'b0, divisor}) begin
        remainder <= trial - {1'b0, divisor};
        quotient  <= {quotient[D-2:0], 1'b1};
      end else begin
        remainder <= trial;
        quotient  <= {quotient[D-2:0], 1'b0};
      end
      steps <= steps - 6'd1;
      if (steps == 6'd1) begin
        busy  <= 1'b0;
        ready <= 1'b1;
      end
    end
  end

  // AGREEMENT
  assign average    = ({1'b0, W'(quotient)} + {1'b0, last} + (W+1)'(1)) >> 1;
  assign difference = (W'(quotient) > last) ? W'(quotient) - last : last - W'(quotient);
  assign mean       = average[W-1:0];
  assign latest     = W'(quotient);
  assign agree      = ready && last_valid && (difference <= W'(TOLERANCE));

endmodule
