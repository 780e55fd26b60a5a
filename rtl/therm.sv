// Binary fine code to the thermometer lines of the fine bank.
`timescale 1ns/1ps

module therm (
  input  logic [6:0]   code,
  output logic [127:0] fine
);

  always_comb
    for (int k = 0; k < 128; k++) fine[k] = (k < code);

endmodule
