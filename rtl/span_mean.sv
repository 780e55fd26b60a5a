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
  logic [D-1:0] span_total;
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
  // The total is kept in four parts, each with the carry into the next
  // held in a register, because a ripple carry across the whole total
  // does not fit the cycle at ss. A part adds its slice of the code and the
  // carry left by the part below in the cycle before. The parts are
  // captured with their carries, and the carries are resolved as the
  // division loads.
  localparam int A = (W + 2) / 3;  // bits in each of the two low parts

  logic [A-1:0]     part0, part1, span_part0, span_part1;
  logic [W-2*A-1:0] part2, span_part2;
  logic [5:0]       part3, span_part3;
  logic [2:0]       carry, span_carry;  // into part1, part2 and part3
  logic [A:0]       sum0, sum1;
  logic [W-2*A:0]   sum2;

  assign sum0 = {1'b0, part0} + {1'b0, code[A-1:0]};
  assign sum1 = ({1'b0, part1, 1'b1} + {1'b0, code[2*A-1:A], carry[0]}) >> 1;
  assign sum2 = ({1'b0, part2, 1'b1} + {1'b0, code[W-1:2*A], carry[1]}) >> 1;

  always_ff @(posedge clk) begin
    bbpd_q <= load ? 1'b0 : bbpd_d || restart_d;  // as in lock_detect
    if (load || window_d || restart_d) begin
      started    <= 1'b0;
      part0      <= '0;
      part1      <= '0;
      part2      <= '0;
      part3      <= '0;
      carry      <= '0;
      count      <= '0;
      span_part0 <= '0;
      span_part1 <= '0;
      span_part2 <= '0;
      span_part3 <= '0;
      span_carry <= '0;
      span_count <= '0;
    end else begin
      if (flip) begin
        started    <= 1'b1;
        span_part0 <= part0;
        span_part1 <= part1;
        span_part2 <= part2;
        span_part3 <= part3;
        span_carry <= carry;
        span_count <= count;
      end
      if (flip || started) begin
        {carry[0], part0} <= sum0;
        {carry[1], part1} <= sum1;
        {carry[2], part2} <= sum2;
        part3 <= part3 + 6'(carry[2]);
        count <= count + 6'd1;
      end
    end
  end

  // Carries of the captured total. Each part moves up by 0, 1 or 2, and a
  // part wraps only from its top values, so the wraps are found from the
  // parts alone and each part has its own adder.
  logic [A-1:0]     total1;
  logic [W-2*A-1:0] total2;
  logic [5:0]       total3;
  logic [1:0]       add2, add3;
  logic             wrap1, wrap2;

  assign wrap1 = span_carry[0] && (&span_part1);
  assign add2  = {span_carry[1] && wrap1, span_carry[1] ^ wrap1};
  assign wrap2 = (add2 == 2'd1 && (&span_part2)) || (add2 == 2'd2 && (&span_part2[W-2*A-1:1]));
  assign add3  = {span_carry[2] && wrap2, span_carry[2] ^ wrap2};

  step_up #(.W(A)) resolve1 (.a(span_part1), .add({1'b0, span_carry[0]}), .sum(total1));
  step_up #(.W(W - 2 * A)) resolve2 (.a(span_part2), .add(add2), .sum(total2));
  step_up #(.W(6)) resolve3 (.a(span_part3), .add(add3), .sum(total3));

  assign span_total = {total3, total2, total1, span_part0};

  // DIVISION
  // Restoring division, one quotient bit a cycle. The span total is below
  // 2^(D-6) times its count, so its top six bits are always below the
  // divisor and are loaded straight into the remainder.
  logic [5:0]   divisor;
  logic [6:0]   remainder, trial;
  logic [D-1:0] quotient;
  logic [5:0]   steps;
  logic         busy, finished, last_valid;
  logic [W-1:0] last, result;

  assign trial  = {remainder[5:0], quotient[D-1]};
  assign result = W'(quotient);

  // AVERAGE AND AGREEMENT
  // The sum and the difference with the last window's mean are formed a
  // quarter of the word a cycle, because a ripple carry across the whole
  // word does not fit the cycle at ss. Those four cycles and the output
  // register take the place of the four division steps saved above, so the
  // mean is ready D cycles after the window closes.
  localparam int C = (W + 3) / 4;
  localparam int N = 4 * C + 1;
  localparam int K = $clog2(TOLERANCE);

  logic [2:0]     stage;
  logic [4*C-1:0] result_left, last_left, sum_bits, difference_bits;
  logic [C-1:0]   result_part, last_part;
  logic           sum_carry, difference_carry, carry_in, borrow_in;
  logic [C:0]     sum_part, difference_part;
  logic [N-1:0]   sum, difference;
  logic           in_tolerance;

  // The first quarter is taken from the quotient as the division finishes
  assign result_part     = finished ? result[C-1:0] : result_left[C-1:0];
  assign last_part       = finished ? last[C-1:0] : last_left[C-1:0];
  assign carry_in        = finished || sum_carry;
  assign borrow_in       = finished || difference_carry;
  assign sum_part        = ({1'b0, result_part, 1'b1} + {1'b0, last_part, carry_in}) >> 1;
  assign difference_part = ({1'b0, result_part, 1'b1} + {1'b0, ~last_part, borrow_in}) >> 1;

  // The difference is result - last with its sign from the last carry,
  // and TOLERANCE is a power of two, so the range test needs no adder.
  assign sum          = {sum_carry, sum_bits};
  assign difference   = {!difference_carry, difference_bits};
  assign in_tolerance = difference[N-1] ? &difference[N-1:K]
                                        : (difference[N-1:K+1] == '0) && (!difference[K] || difference[K-1:0] == '0);

  always_ff @(posedge clk) begin
    if (load) begin
      busy       <= 1'b0;
      finished   <= 1'b0;
      stage      <= '0;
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
        quotient  <= {span_total[D-7:0], 6'b000000};
        remainder <= {1'b0, span_total[D-1:D-6]};
        steps     <= 6'(D - 6);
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
      end else if (stage == 3'd4) begin
        stage  <= '0;
        ready  <= 1'b1;
        latest <= result;
        mean   <= sum[W:1];
        agree  <= last_valid && in_tolerance;
      end else if (finished || stage != '0) stage <= stage + 3'd1;
    end
  end

  // The quarters run on every edge, so only stage decides when the sum is
  // taken, four edges after the division finishes.
  always_ff @(posedge clk) begin
    result_left      <= (finished ? (4 * C)'(result) : result_left) >> C;
    last_left        <= (finished ? (4 * C)'(last) : last_left) >> C;
    sum_bits         <= {sum_part[C-1:0], sum_bits[4*C-1:C]};
    difference_bits  <= {difference_part[C-1:0], difference_bits[4*C-1:C]};
    sum_carry        <= sum_part[C];
    difference_carry <= difference_part[C];
  end

  // CHECKS
  initial assert (TOLERANCE > 1 && (TOLERANCE & (TOLERANCE - 1)) == 0 && K + 1 < N)
    else $fatal(1, "span_mean: TOLERANCE must be a power of two inside the word");

endmodule
