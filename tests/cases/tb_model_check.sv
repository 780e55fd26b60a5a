// Open-loop check of pecsamp_model: fixed codes, fb edges printed.
`timescale 1ns/1fs

module tb_model_check;

  logic         reference = 1'b0, en = 1'b1, div_reset = 1'b1;
  logic [4:0]   band = 5'd15;
  logic [5:0]   trim = 6'd21;
  logic [127:0] fine;
  logic [1:0]   dith = 2'd0, ph;
  logic         bbpd, fb;
  int           units = 64;

  pecsamp_model model (
    .en, .\ref (reference), .band, .fine, .dith, .trim, .div_reset, .bbpd_out(bbpd), .ph, .fb
  );

  always #5 reference = ~reference;

  initial begin
    int value;
    if ($value$plusargs("units=%d", value)) units = value;
    if ($value$plusargs("dith=%d", value)) dith = value;  // the lines, so 3 is both units
    for (int k = 0; k < 128; k++) fine[k] = (k < units);
    #600 div_reset = 1'b0;
    #1400;
    if ($value$plusargs("switch_units=%d", value)) begin
      for (int k = 0; k < 128; k++) fine[k] = (k < value);
      #1000;
    end
    $finish;
  end

  always @(posedge fb) $display("fb %.6f", $realtime);
  always @(ph) $display("ph %b %.6f", ph, $realtime);

endmodule
