// Coarse band search by frequency count, and the fine preset from its last count.
`timescale 1ns/1ps

module band_search (
  input  logic        clk,
  input  logic        clear,
  input  logic        set,        // load band from value
  input  logic [4:0]  value,
  input  logic        start,
  input  logic [7:0]  settle,     // cycles after each band change
  input  logic [11:0] gain,       // fine steps per count at W = 192, in sixteenths
  input  logic [15:0] position,
  input  logic [15:0] edges,
  output logic [4:0]  band,
  output logic        busy,
  output logic        done,       // one cycle, fail and preset valid
  output logic        fail,
  output logic [15:0] result,     // count of the band kept, W = 192
  output logic [7:0]  preset      // fine code that the count asks for, 1 to 128
);

  localparam logic [7:0]  SHORT = 8'd64;
  localparam logic [7:0]  LONG  = 8'd192;
  localparam logic [15:0] SHORT_TARGET = 16'd512;   // 8 x SHORT
  localparam logic [15:0] LONG_TARGET  = 16'd1536;  // 8 x LONG

  typedef enum logic [2:0] {IDLE, BINARY, CHOSEN, NEIGHBOUR, CHOOSE, MULTIPLY, PRESET} state_t;

  state_t      state;
  logic [2:0]  bit_index;
  logic [4:0]  chosen;
  logic        launch, measured, fast, on_rate, neighbour_on_rate;
  logic [7:0]  length;
  logic [15:0] count, toggles, error_chosen, error_count, error_neighbour;
  logic [3:0]  gain_bit;
  logic [11:0] gain_left;
  logic signed [17:0] difference;
  logic signed [29:0] addend, product, scaled;

  measure counter (
    .clk, .clear, .start(launch), .settle, .length, .position, .edges,
    .busy(), .done(measured), .count, .toggles
  );

  assign length  = (state == BINARY) ? SHORT : LONG;
  assign fast    = count > ((state == BINARY) ? SHORT_TARGET : LONG_TARGET);
  assign on_rate = (state == BINARY) ? (toggles >= 16'd56 && toggles <= 16'd72)
                                     : (toggles >= 16'd168 && toggles <= 16'd216);

  assign error_count = (count > LONG_TARGET) ? count - LONG_TARGET : LONG_TARGET - count;

  // PRESET FROM THE LAST COUNT
  // A count above target means the DCO is fast, so the fine code goes below
  // the middle of the bank. The product is formed one gain bit a cycle, from
  // an addend shifted a place each cycle, and starts at 8 so that the shift
  // below rounds.
  assign difference = 18'(signed'({1'b0, LONG_TARGET})) - 18'(signed'({1'b0, result}));
  assign scaled     = product >>> 4;

  always_ff @(posedge clk)
    if (clear) begin
      state        <= IDLE;
      band         <= 5'd16;
      busy         <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      launch       <= 1'b0;
      bit_index    <= '0;
      chosen            <= '0;
      error_chosen      <= '0;
      error_neighbour   <= '0;
      neighbour_on_rate <= 1'b0;
      result            <= '0;
      preset            <= 8'd64;
      gain_bit          <= '0;
      gain_left         <= '0;
      addend            <= '0;
      product           <= '0;
    end else begin
      launch <= 1'b0;
      done   <= 1'b0;
      case (state)
        IDLE:
          if (set) band <= value;
          else if (start) begin
            state     <= BINARY;
            busy      <= 1'b1;
            fail      <= 1'b0;
            bit_index <= 3'd4;
            band      <= 5'b10000;
            launch    <= 1'b1;
          end

        // BINARY SEARCH, W = 64
        BINARY:
          if (measured) begin
            if (!on_rate) fail <= 1'b1;
            if (bit_index == 3'd0) begin
              band   <= fast ? band & ~5'd1 : band;
              chosen <= fast ? band & ~5'd1 : band;
              state  <= CHOSEN;
              launch <= 1'b1;
            end else begin
              band      <= (fast ? band & ~(5'd1 << bit_index) : band) | (5'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
              launch    <= 1'b1;
            end
          end

        // CHOSEN BAND AND ITS NEIGHBOUR, W = 192
        CHOSEN:
          if (measured) begin
            error_chosen <= error_count;
            result       <= count;
            if (!on_rate) fail <= 1'b1;
            if ((fast && band == 5'd0) || (!fast && band == 5'd31)) state <= MULTIPLY;
            else begin
              band   <= fast ? band - 5'd1 : band + 5'd1;
              state  <= NEIGHBOUR;
              launch <= 1'b1;
            end
          end

        // The neighbour's error is registered before the compare, and count
        // holds until the next measurement.
        NEIGHBOUR:
          if (measured) begin
            error_neighbour   <= error_count;
            neighbour_on_rate <= on_rate;
            state             <= CHOOSE;
          end

        CHOOSE: begin
          if (neighbour_on_rate && error_neighbour < error_chosen) result <= count;
          else band <= chosen;
          state <= MULTIPLY;
        end

        MULTIPLY: begin
          if (gain_bit == 4'd0) begin
            product   <= 30'sd8;
            addend    <= 30'(difference);
            gain_left <= gain;
          end else begin
            if (gain_left[0]) product <= product + addend;
            addend    <= addend <<< 1;
            gain_left <= gain_left >> 1;
          end
          if (gain_bit == 4'd12) state <= PRESET;
          else gain_bit <= gain_bit + 4'd1;
        end

        // The code is 64 + scaled, kept within 1 to 128
        PRESET: begin
          gain_bit <= '0;
          preset <= (scaled < -30'sd63) ? 8'd1 : (scaled > 30'sd64) ? 8'd128 : 8'(scaled + 30'sd64);
          if (scaled < -30'sd63 || scaled > 30'sd64) fail <= 1'b1;
          busy  <= 1'b0;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
