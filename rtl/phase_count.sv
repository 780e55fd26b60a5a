// Feedback count and unwrapped phase from a Gray counter of fb and the Johnson state of tspc_div4.
`timescale 1ns/1ps

module phase_count (
  input  logic        clk,
  input  logic        rst_n,     // clears the counter in the fb domain
  input  logic        clear,
  input  logic        fb,        // asynchronous to clk
  input  logic [1:0]  ph,        // {ph1, ph0}, asynchronous to clk
  output logic [15:0] position,  // divide-by-three output edges, unwrapped
  output logic [15:0] edges,     // fb rising edges, unwrapped
  output logic [7:0]  phase,     // position - 8 x reference cycles
  output logic        stalled    // no fb edge for three cycles
);

  // FB DOMAIN
  logic [5:0] binary, gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 6'd1;
      gray   <= (binary + 6'd1) ^ ((binary + 6'd1) >> 1);
    end

  // SYNCHRONIZERS
  logic [5:0] gray_meta, gray_sync;
  logic [1:0] ph_meta, ph_sync;
  logic       fb_meta, fb_sync;

  always_ff @(posedge clk) begin
    gray_meta <= gray;
    gray_sync <= gray_meta;
    ph_meta   <= ph;
    ph_sync   <= ph_meta;
    fb_meta   <= fb;
    fb_sync   <= fb_meta;
  end

  // DECODE
  // The Johnson state steps 00, 01, 11, 10, and fb toggles as ph0 rises
  // (00 to 01). Counting from that step, the position within an fb period
  // is 4 x (1 - fb) + step, with the counter advanced at the rising fb edge.
  logic [5:0] count;
  logic [1:0] step;
  logic       settled;

  assign count[5] = gray_sync[5];
  for (genvar k = 0; k < 5; k++) begin : gray_decode
    assign count[k] = count[k + 1] ^ gray_sync[k];
  end

  always_comb begin
    case (ph_sync)
      2'b01:   step = 2'd0;
      2'b11:   step = 2'd1;
      2'b10:   step = 2'd2;
      default: step = 2'd3;
    endcase
  end

  // Just after ph0 rises, fb and the counter may still be moving, so that
  // sample is not settled. A locked loop samples exactly there, at the
  // falling fb edge.
  assign settled = (ph_sync != 2'b01);

  // UNWRAP
  // Between two settled samples the advance is read from the counter, the
  // fb level and the step. Otherwise it is taken as 8 plus the step's change
  // folded to -2..1, which holds while the divider runs within 25% of its
  // rate. The fb count and stalled catch a divider that does not.
  logic [5:0]        count_q;
  logic [1:0]        step_q;
  logic              fb_q, settled_q;
  logic [1:0]        quiet;
  logic [5:0]        count_step;
  logic [1:0]        step_change;
  logic signed [7:0] advance;

  assign count_step  = count - count_q;
  assign step_change = step - step_q;

  always_comb
    if (settled && settled_q)
      advance = 8'(count_step) * 8'sd8 + (fb_q ? 8'sd4 : 8'sd0) - (fb_sync ? 8'sd4 : 8'sd0)
              + 8'(signed'({1'b0, step})) - 8'(signed'({1'b0, step_q}));
    else
      advance = 8'sd8 + 8'(signed'(step_change));

  // ACCUMULATORS
  // The advance is registered before it is summed, and each 16-bit sum is
  // split into bytes with the carry registered between them, because the
  // stock flow maps adders to ripple chains of full adders, which take about
  // 0.9 ns a bit at ss. The low byte is read a cycle late to meet its high
  // byte, so the outputs are whole sums, two cycles behind the samples.
  logic signed [7:0] advance_q;
  logic [5:0]        count_step_q;
  logic [8:0]        position_low, edges_low;
  logic [7:0]        position_high, edges_high, position_low_q, edges_low_q;
  logic              position_down;

  always_ff @(posedge clk)
    if (clear) begin
      count_q        <= count;
      step_q         <= step;
      fb_q           <= fb_sync;
      settled_q      <= 1'b0;
      quiet          <= '0;
      advance_q      <= 8'sd8;
      count_step_q   <= '0;
      position_low   <= '0;
      position_down  <= 1'b0;
      position_high  <= '0;
      position_low_q <= '0;
      edges_low      <= '0;
      edges_high     <= '0;
      edges_low_q    <= '0;
      phase          <= '0;
    end else begin
      count_q        <= count;
      step_q         <= step;
      fb_q           <= fb_sync;
      settled_q      <= settled;
      quiet          <= (count_step != 6'd0) ? 2'd0 : (quiet == 2'd3) ? quiet : quiet + 2'd1;
      advance_q      <= advance;
      count_step_q   <= count_step;

      position_low   <= {1'b0, position_low[7:0]} + {1'b0, advance_q};
      position_down  <= advance_q[7];
      position_low_q <= position_low[7:0];
      case ({position_low[8], position_down})
        2'b10:   position_high <= position_high + 8'd1;
        2'b01:   position_high <= position_high - 8'd1;
        default: ;
      endcase

      edges_low      <= {1'b0, edges_low[7:0]} + 9'(count_step_q);
      edges_low_q    <= edges_low[7:0];
      if (edges_low[8]) edges_high <= edges_high + 8'd1;

      phase          <= phase + 8'(advance_q) - 8'd8;
    end

  assign position = {position_high, position_low_q};
  assign edges    = {edges_high, edges_low_q};

  assign stalled = (quiet == 2'd3);

endmodule
