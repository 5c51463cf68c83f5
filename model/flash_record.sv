// meldflash model sine record
`timescale 1ns / 1ps

module flash_record;

  localparam int SAMPLES = 1 << 20;
  localparam real PERIOD_NS = 100.0;
  localparam real PI = 3.14159265358979;

  // An odd number of input cycles in the record puts every sample at its own phase,
  // so the record's codes follow the arcsine density exactly.
  localparam int CYCLES = 507905;
  localparam real AMPLITUDE = 0.59;

  real vin;
  logic clk;
  logic [5:0] d;
  int histogram[7];
  int bubbles;
  int ones;

  flash_model model (
      .vin(vin),
      .clk(clk),
      .d  (d)
  );

  // clock high while sampling, the input set in the middle of each sampling phase
  initial begin
    for (int code = 0; code < 7; code++) histogram[code] = 0;
    bubbles = 0;
    clk = 1'b1;
    vin = 0.0;
    for (int sample = 0; sample < SAMPLES; sample++) begin
      #(PERIOD_NS / 4);
      vin = AMPLITUDE * $sin(2.0 * PI * ((longint'(sample) * CYCLES) % SAMPLES) / SAMPLES);
      #(PERIOD_NS / 4) clk = 1'b0;
      #(PERIOD_NS / 2) clk = 1'b1;

      // read the outputs where the encoder registers them
      ones = $countones(d);
      histogram[ones]++;
      if (d != (6'b111111 >> (6 - ones))) bubbles++;
    end

    $display("samples = %0d", SAMPLES);
    $display("cycles = %0d", CYCLES);
    $display("amplitude_v = %.4f", AMPLITUDE);
    for (int code = 0; code < 7; code++) $display("code%0d = %0d", code, histogram[code]);
    $display("bubbles = %0d", bubbles);
    $finish;
  end

endmodule
