// Lock flag from the balance of the bang-bang detector, and the gear shift it triggers.
`timescale 1ns/1ps

module lock_detect #(
  parameter int BALANCE = 3,  // largest |ones - 32| in a balanced window
  parameter int RUN     = 4   // longest run of equal decisions in it
) (
  input  logic clk,
  input  logic clear,
  input  logic bbpd,
  input  logic ready,   // mean code of the last two windows is valid
  input  logic agree,   // and the two windows gave the same code
  output logic window,  // last cycle of the window
  output logic lock,
  output logic gear     // 0 acquisition, 1 tracking
);

  logic [5:0] cycle, run, run_d;
  logic [6:0] ones, ones_d;
  logic       bbpd_q, steady, short_run, balanced, lock_previous;

  // WINDOW OF 64 DECISIONS
  // A phase transient inside the window shows as a run longer than the
  // acquisition limit cycle's, and it would bias the mean code handed to the
  // tracking gear, so such a window is not balanced whatever its count.
  assign window    = (cycle == 6'd63);
  assign ones_d    = ones + 7'(bbpd);
  assign run_d     = (bbpd != bbpd_q) ? 6'd1 : (run == 6'd63) ? run : run + 6'd1;
  assign short_run = (run_d <= 6'(RUN));
  assign balanced  = steady && short_run
                  && (ones_d >= 7'(32 - BALANCE)) && (ones_d <= 7'(32 + BALANCE));

  always_ff @(posedge clk) begin
    if (clear) begin
      cycle  <= '0;
      ones   <= '0;
      run    <= '0;
      bbpd_q <= 1'b0;
      steady <= 1'b1;
    end else begin
      cycle  <= cycle + 6'd1;
      ones   <= window ? '0 : ones_d;
      run    <= run_d;
      bbpd_q <= bbpd;
      steady <= window || (steady && short_run);
    end
  end

  // LOCK AND GEAR
  // Lock is held once the gear has shifted. Loss of lock needs the phase
  // count, which the balance of a bang-bang detector cannot give. The gear
  // shifts only after two balanced windows in a row whose mean codes agree,
  // because a reference phase step inside a window can leave it balanced
  // while its mean code is off by half a step.
  always_ff @(posedge clk) begin
    if (clear) begin
      lock          <= 1'b0;
      lock_previous <= 1'b0;
      gear          <= 1'b0;
    end else begin
      if (window && !gear) begin
        lock          <= balanced;
        lock_previous <= lock;
      end
      if (lock && lock_previous && ready && agree) gear <= 1'b1;
    end
  end

endmodule
