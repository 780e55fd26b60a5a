// Reset test of the fine-control loop: no unknown output once reset has been seen.
`timescale 1ns/1ps

module tb_reset;

  parameter int PRESET = 64;

  logic         clk = 1'b0, rst_n = 1'bx, bbpd = 1'bx;
  logic [127:0] fine;
  logic [1:0]   dith;
  logic         lock, gear;

  int passed = 0, failed = 0, unknown = 0, wrong = 0, code;

  pecsamp_ctrl_loop #(.PRESET(PRESET)) dut (.*);

  always #5 clk = !clk;

  initial begin
    // Reset with the detector output still unknown
    #12 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    code = 0;
    for (int k = 0; k < 128; k++) code += fine[k];
    code += dith[0] + dith[1];
    if ((^{fine, dith, lock, gear}) === 1'bx) unknown++;
    if (code != PRESET || lock || gear) wrong++;
    if (unknown == 0) passed++; else begin
      failed++;
      $display("FAIL unknown outputs in reset: fine %h, dith %b, lock %b, gear %b", fine, dith, lock, gear);
    end
    if (wrong == 0) passed++; else begin
      failed++;
      $display("FAIL reset code %0d, lock %b, gear %b", code, lock, gear);
    end

    // Release and run on random decisions
    @(negedge clk) rst_n = 1'b1;
    unknown = 0;
    for (int k = 0; k < 400; k++) begin
      @(negedge clk) bbpd = $urandom % 2;
      if ((^{fine, dith, lock, gear}) === 1'bx) unknown++;
    end
    if (unknown == 0) passed++; else begin
      failed++;
      $display("FAIL %0d cycles with unknown outputs", unknown);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
