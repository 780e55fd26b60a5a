// Lock flag from the balance of the bang-bang detector, and the gear shifts it triggers.
`timescale 1ns/1ps

module lock_detect #(
  parameter int BALANCE = 3,  // largest |ones - 32| in a balanced window
  parameter int RUN     = 4   // longest run of equal decisions in it
) (
  input  logic       clk,
  input  logic       clear,
  input  logic       bbpd,
  input  logic       ready,    // span mean of the last window is valid
  input  logic       agree,    // and the two last windows gave the same code
  output logic       window,   // last cycle of the window
  output logic       restart,  // span starts again, the shift to the intermediate gear and the cycle after
  output logic       lock,
  output logic [1:0] gear      // 0 acquisition, 1 intermediate, 2 tracking
);

  localparam logic [1:0] ACQUISITION  = 2'd0;
  localparam logic [1:0] INTERMEDIATE = 2'd1;
  localparam logic [1:0] TRACKING     = 2'd2;

  logic [5:0] cycle, run, run_d;
  logic [6:0] ones, ones_d;
  logic       bbpd_q, steady, short_run, balanced, lock_previous;
  logic       rising, spanning, clean, closed, shift, opening;

  // WINDOW OF 64 DECISIONS
  // A phase transient inside the window shows as a run longer than the
  // acquisition limit cycle's, and it would bias the mean code handed to the
  // next gear, so such a window is not balanced whatever its count.
  assign window    = (cycle == 6'd63);
  assign ones_d    = ones + 7'(bbpd);
  assign run_d     = (bbpd != bbpd_q) ? 6'd1 : (run == 6'd63) ? run : run + 6'd1;
  assign short_run = (run_d <= 6'(RUN));
  assign balanced  = steady && short_run
                  && (ones_d >= 7'(32 - BALANCE)) && (ones_d <= 7'(32 + BALANCE));

  // The intermediate gear opens its window with the phase left by the
  // acquisition limit cycle, so only the span from the first early-to-late
  // flip, which is what span_mean averages, is held to the run limit. The
  // two decisions after the shift still see the acquisition gear's last code
  // of ±8 steps, so bbpd_q is held high for them to keep either from opening
  // the span.
  assign rising  = bbpd && !bbpd_q;
  assign restart = shift || opening;

  always_ff @(posedge clk) begin
    if (clear) begin
      cycle  <= '0;
      ones   <= '0;
      run    <= '0;
      bbpd_q <= 1'b0;
    end else begin
      cycle  <= shift ? '0 : cycle + 6'd1;
      ones   <= (window || shift) ? '0 : ones_d;
      run    <= run_d;
      bbpd_q <= bbpd || restart;
    end

    if (clear || window || restart) begin
      steady   <= 1'b1;
      spanning <= 1'b0;
      clean    <= 1'b1;
    end else begin
      steady   <= steady && short_run;
      spanning <= spanning || rising;
      clean    <= clean && (short_run || !spanning);
    end
  end

  // LOCK AND GEAR
  // Lock is held once the gear has left acquisition. Loss of lock needs the
  // phase count, which the balance of a bang-bang detector cannot give. The
  // intermediate gear starts only after two balanced windows in a row whose
  // mean codes agree, because a reference phase step inside a window can
  // leave it balanced while its mean code is off by half a step. Tracking
  // starts once the span mean of a clean intermediate window is ready.
  assign shift = !clear && (gear == ACQUISITION) && lock && lock_previous && ready && agree;

  always_ff @(posedge clk) begin
    if (clear) begin
      lock          <= 1'b0;
      lock_previous <= 1'b0;
      gear          <= ACQUISITION;
      closed        <= 1'b0;
      opening       <= 1'b0;
    end else begin
      opening <= shift;
      if (window && gear == ACQUISITION) begin
        lock          <= balanced;
        lock_previous <= lock;
      end

      case (gear)
        ACQUISITION:  if (shift) gear <= INTERMEDIATE;
        INTERMEDIATE: begin
          if (window && spanning && clean && short_run) closed <= 1'b1;
          if (closed && ready) gear <= TRACKING;
        end
        default: ;
      endcase
    end
  end

  // CHECKS
  always @(posedge clk) if (clear === 1'b0) begin
    assert (gear != 2'd3) else $error("gear state 3");
    assert (gear == ACQUISITION || lock) else $error("gear left acquisition without lock");
  end

endmodule
