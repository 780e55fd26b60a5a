// Regulator trim search for the plateau where the divide-by-three ring locks to the DCO.
`timescale 1ns/1ps

module trim_search (
  input  logic        clk,
  input  logic        clear,
  input  logic        sweep,      // pass 1, all 64 codes
  input  logic        walk,       // pass 2, outward from centre to both edges
  input  logic [7:0]  settle,     // cycles after each code change
  input  logic [7:0]  tolerance,  // counts by which a plateau may wander
  input  logic [15:0] position,
  input  logic [15:0] edges,
  output logic [5:0]  trim,
  output logic        busy,
  output logic        done,       // one cycle, fail valid
  output logic        fail,
  output logic [5:0]  low,        // plateau found
  output logic [5:0]  high,
  output logic [15:0] plateau     // count at W = 64 on the plateau
);

  localparam logic [7:0]  LENGTH = 8'd64;
  localparam logic [15:0] NOMINAL = 16'd512;  // 8 x LENGTH

  typedef enum logic [2:0] {IDLE, SWEEP, SWEEP_END, CENTRE, UP, DOWN, FINISH} state_t;

  state_t      state;
  logic        start, measured, on_rate, close, running, found;
  logic [15:0] count, toggles, reference, difference, best_count;
  logic [5:0]  run_low, run_high, best_low, best_high, middle;
  logic        longer, narrow, touches;

  measure counter (
    .clk, .clear, .start, .settle, .length(LENGTH), .position, .edges,
    .busy(), .done(measured), .count, .toggles
  );

  // A code is on rate when fb toggles at the DCO's rate over 24 to within
  // 12.5% (stopped, 400 MHz and 1.2 GHz dividers are not) and its count is
  // within the tolerance of the plateau's first count.
  assign on_rate    = (toggles >= 16'd56) && (toggles <= 16'd72);
  assign difference = (count > reference) ? count - reference : reference - count;
  assign close      = on_rate && (difference <= 16'(tolerance));
  assign longer     = running && (!found || run_high - run_low > best_high - best_low);

  // A count is judged in the cycle after it is measured, from registered
  // compares, because the compares and the walk decisions together do not
  // fit one cycle at ss.
  logic judged, close_q, on_rate_q;

  always_ff @(posedge clk) begin
    judged    <= measured && !clear;
    close_q   <= close;
    on_rate_q <= on_rate;
  end

  // A plateau of fewer than three codes, or one that touches code 0 or 63,
  // fails.
  assign middle  = 6'((7'(low) + 7'(high)) >> 1);
  assign narrow  = (high - low) < 6'd2;
  assign touches = (low == 6'd0) || (high == 6'd63);

  always_ff @(posedge clk)
    if (clear) begin
      state      <= IDLE;
      trim       <= 6'd32;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      start      <= 1'b0;
      low        <= '0;
      high       <= '0;
      plateau    <= '0;
      reference  <= '0;
      running    <= 1'b0;
      found      <= 1'b0;
      run_low    <= '0;
      run_high   <= '0;
      best_low   <= '0;
      best_high  <= '0;
      best_count <= '0;
    end else begin
      start <= 1'b0;
      done  <= 1'b0;
      case (state)
        IDLE:
          if (sweep) begin
            state   <= SWEEP;
            busy    <= 1'b1;
            fail    <= 1'b0;
            trim    <= 6'd0;
            running <= 1'b0;
            found   <= 1'b0;
            start   <= 1'b1;
          end else if (walk) begin
            state <= CENTRE;
            busy  <= 1'b1;
            fail  <= 1'b0;
            start <= 1'b1;
          end

        // PASS 1
        SWEEP:
          if (judged) begin
            if (running && close_q) run_high <= trim;
            else begin
              if (longer) begin
                best_low   <= run_low;
                best_high  <= run_high;
                best_count <= reference;
                found      <= 1'b1;
              end
              running   <= on_rate_q;
              run_low   <= trim;
              run_high  <= trim;
              reference <= count;
            end

            if (trim == 6'd63) state <= SWEEP_END;
            else begin
              trim  <= trim + 6'd1;
              start <= 1'b1;
            end
          end

        SWEEP_END: begin
          if (longer) begin
            low     <= run_low;
            high    <= run_high;
            plateau <= reference;
          end else begin
            low     <= best_low;
            high    <= best_high;
            plateau <= best_count;
          end
          fail  <= !found && !running;
          state <= FINISH;
        end

        // PASS 2
        CENTRE:
          if (judged) begin
            reference <= count;
            plateau   <= count;
            low       <= trim;
            high      <= trim;
            if (!on_rate_q) begin
              fail  <= 1'b1;
              state <= FINISH;
            end else if (trim == 6'd63) begin
              state <= FINISH;
            end else begin
              state <= UP;
              trim  <= trim + 6'd1;
              start <= 1'b1;
            end
          end

        UP:
          if (judged) begin
            if (close_q) high <= trim;
            if (close_q && trim != 6'd63) begin
              trim  <= trim + 6'd1;
              start <= 1'b1;
            end else if (low == 6'd0) state <= FINISH;
            else begin
              state <= DOWN;
              trim  <= low - 6'd1;
              start <= 1'b1;
            end
          end

        DOWN:
          if (judged) begin
            if (close_q) low <= trim;
            if (close_q && trim != 6'd0) begin
              trim  <= trim - 6'd1;
              start <= 1'b1;
            end else state <= FINISH;
          end

        // Centre on the plateau and report
        FINISH: begin
          trim  <= middle;
          fail  <= fail || narrow || touches;
          busy  <= 1'b0;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

  // CHECKS
  always @(posedge clk) if (clear === 1'b0) begin
    assert (!(sweep && walk)) else $error("trim pass 1 and pass 2 started together");
    assert (!(done && !fail) || (high - low >= 6'd2 && low != 6'd0 && high != 6'd63))
      else $error("trim search passed a plateau it should fail");
  end

endmodule
