// Beta-multiplier bias: ready a fixed time after enable.
`timescale 1ns/1fs

module bias_model (
  input  logic en,
  output logic ready
);

  real settle = 50.0;  // ns

  initial forever begin
    ready = 1'b0;
    wait (en === 1'b1);
    #(settle);
    if (en === 1'b1) begin
      ready = 1'b1;
      wait (en !== 1'b1);
    end
  end

endmodule
