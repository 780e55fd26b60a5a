// TSPC Johnson divide-by-four and divide-by-two, held by div_reset.
`timescale 1ns/1fs

module tspc_model (
  input  logic       d3,
  input  logic       div_reset,
  output logic [1:0] ph,
  output logic       fb
);

  // FITTED PARAMETERS
  real div4_delay = 0.300;  // ns, d3 falling to ph
  real div2_delay = 0.213;  // ns, ph0 rising to fb

  logic [1:0] state = 2'b00;
  logic       half  = 1'b0;

  initial begin
    ph = 2'b00;
    fb = 1'b0;
  end

  // The outputs follow the states through fixed delays, so a reset never
  // overtakes an edge already on its way.
  always @(negedge d3 or posedge div_reset) begin
    if (div_reset) begin
      state = 2'b00;
      half  = 1'b0;
    end else begin
      state = {state[0], ~state[1]};
      if (state == 2'b01) half = ~half;
    end
    ph <= #(div4_delay) state;
    fb <= #(div4_delay + div2_delay) half;
  end

endmodule
