// meldflash thermometer-to-binary encoder
`timescale 1ns / 1ps

module flash_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] therm,
    output logic [2:0] code
);

  // A ones count rather than a priority search, so that one bubble in the
  // thermometer moves the code by at most one.
  logic [2:0] count;

  always_comb begin
    count = '0;
    for (int k = 0; k < 6; k++) count = count + 3'(therm[k]);
  end

  // register on the rising clk, about 40 ns after the comparators settle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else code <= count;
  end

endmodule
