// flash_encoder for d_cosim
`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit first, so
// the deck lists its nodes as {rst_n, clk, therm[5:0]} and {code[2:0]}.
module flash_encoder_cosim (
    input  logic [7:0] pins,
    output logic [2:0] code
);

  flash_encoder encoder (
      .clk  (pins[6]),
      .rst_n(pins[7]),
      .therm(pins[5:0]),
      .code (code)
  );

endmodule
