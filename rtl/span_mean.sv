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
  input  logic [W-1:0] code,    // effective code taken at the last edge
  output logic [W-1:0] mean,     // average of the last two windows' spans
  output logic [W-1:0] latest,   // the last window's span alone, held through the next window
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

  logic         bbpd_q, bbpd_d, window_d, restart_d, started, flip;
  logic [D-1:0] total, span_total;
  logic [5:0]   count, span_count;

  // INPUT REGISTERS
  // code is the registered effective code of the last edge, so the decision
  // and the lock window are delayed by one cycle to meet it. This takes bbpd
  // straight into a flop, and the division below makes up the cycle.
  always_ff @(posedge clk)
    if (load) begin
      bbpd_d    <= 1'b0;
      window_d  <= 1'b0;
      restart_d <= 1'b0;
    end else begin
      bbpd_d    <= bbpd;
      window_d  <= window;
      restart_d <= restart;
    end

  assign flip = bbpd_d && !bbpd_q;

  // SPAN
  always_ff @(posedge clk) begin
    bbpd_q <= load ? 1'b0 : bbpd_d || restart_d;  // as in lock_detect
    if (load || window_d || restart_d) begin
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
  // Restoring division, one quotient bit a cycle. The span total is below
  // 2^(D-6) times its count, so its top two bits are always below the
  // divisor and are loaded straight into the remainder. The cycle saved
  // registers the outputs, so the mean is ready D cycles after the window
  // closes, as it was with the inputs unregistered.
  logic [5:0]   divisor;
  logic [6:0]   remainder, trial;
  logic [D-1:0] quotient;
  logic [5:0]   steps;
  logic         busy, finished, last_valid;
  logic [W-1:0] last, result, difference;
  logic [W:0]   average;

  assign trial      = {remainder[5:0], quotient[D-1]};
  assign result     = W'(quotient);
  assign average    = ({1'b0, result} + {1'b0, last} + (W+1)'(1)) >> 1;
  assign difference = (result > last) ? result - last : last - result;

  always_ff @(posedge clk) begin
    if (load) begin
      busy       <= 1'b0;
      finished   <= 1'b0;
      ready      <= 1'b0;
      agree      <= 1'b0;
      quotient   <= '0;
      steps      <= '0;
      last       <= '0;
      last_valid <= 1'b0;
      mean       <= '0;
      latest     <= '0;
    end else begin
      finished <= 1'b0;
      if (window) begin
        last       <= latest;
        last_valid <= ready;
        ready      <= 1'b0;
        agree      <= 1'b0;
      end else if (window_d) begin
        busy      <= (span_count != 6'd0);
        divisor   <= span_count;
        quotient  <= {span_total[D-3:0], 2'b00};
        remainder <= {5'd0, span_total[D-1:D-2]};
        steps     <= 6'(D - 2);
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
          busy     <= 1'b0;
          finished <= 1'b1;
        end
      end else if (finished) begin
        ready  <= 1'b1;
        latest <= result;
        mean   <= average[W-1:0];
        agree  <= last_valid && (difference <= W'(TOLERANCE));
      end
    end
  end

endmodule
