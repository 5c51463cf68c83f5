// meldflash encoder testbench
`timescale 1ns / 1ps

module flash_encoder_tb;

  localparam real PERIOD_NS = 100.0;
  localparam real PI = 3.14159265358979;
  localparam real GUARD_V = 0.030;

  // An odd cycle count in a power-of-two record puts every sample at its own phase.
  localparam int SAMPLES = 1024;
  localparam int CYCLES = 507;
  localparam real AMPLITUDE = 0.59;

  logic clk;
  logic rst_n;
  logic use_model;
  logic [5:0] vector;
  logic [5:0] d;
  logic [5:0] therm;
  logic [2:0] code;
  real vin;

  int failures;
  int vectors;
  int judged;
  bit covered[64];

  flash_model #(.SEED(1)) model (
      .vin(vin),
      .clk(clk),
      .d  (d)
  );

  assign therm = use_model ? d : vector;

  flash_encoder dut (
      .clk  (clk),
      .rst_n(rst_n),
      .therm(therm),
      .code (code)
  );

  function automatic int ideal_code(real value);
    int count = 0;
    for (int k = 0; k < 6; k++) if (value > (k - 2.5) * 0.150) count++;
    return count;
  endfunction

  function automatic real clearance(real value);
    real nearest = 1.0;
    real distance;
    for (int k = 0; k < 6; k++) begin
      distance = value - (k - 2.5) * 0.150;
      if (distance < 0.0) distance = -distance;
      if (distance < nearest) nearest = distance;
    end
    return nearest;
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("flash_encoder_tb: FAIL at %t: %s", $time, message);
  endtask

  // Set vin or the vector a quarter period into the sampling phase, end sampling with
  // the falling clk, and register on the rising clk half a period later.
  task automatic convert(input real value, input logic [5:0] pattern, output logic [5:0] registered);
    #(PERIOD_NS / 4);
    vin = value;
    vector = pattern;
    #(PERIOD_NS / 4) clk = 1'b0;
    #(PERIOD_NS / 2 - 0.001);
    registered = therm;
    #0.001 clk = 1'b1;
    #1;
  endtask

  // Check the registered code against the ones count of the input it registered.
  task automatic check_count(input logic [5:0] registered);
    vectors++;
    if (!$isunknown(registered)) covered[registered] = 1'b1;
    if ($isunknown(code) || code != $countones(registered))
      fail($sformatf("therm %b gave code %b, expected %0d", registered, code, $countones(registered)));
  endtask

  initial begin
    logic [5:0] registered;
    logic [5:0] clean;
    int ones;
    int missing;
    real value;

    $timeformat(-9, 1, " ns", 10);
    failures = 0;
    vectors = 0;
    judged = 0;
    clk = 1'b1;
    vin = 0.0;
    vector = '0;
    use_model = 1'b0;

    // reset
    rst_n = 1'b0;
    #(PERIOD_NS / 2) rst_n = 1'b1;

    // every input vector
    for (int pattern = 0; pattern < 64; pattern++) begin
      convert(0.0, 6'(pattern), registered);
      check_count(registered);
    end
    $display("flash_encoder_tb: exhaustive, %0d vectors, %0d failures", vectors, failures);

    // every thermometer with one bubble
    for (ones = 0; ones <= 6; ones++) begin
      clean = 6'((1 << ones) - 1);
      for (int bit_index = 0; bit_index < 6; bit_index++) begin
        convert(0.0, clean ^ 6'(1 << bit_index), registered);
        check_count(registered);
        if (!$isunknown(code) && (int'(code) > ones + 1 || int'(code) < ones - 1))
          fail($sformatf("bubbled therm %b gave code %0d, clean code %0d", registered, code, ones));
      end
    end
    $display("flash_encoder_tb: bubbles, %0d vectors, %0d failures", vectors, failures);

    // the model driven by a sine
    use_model = 1'b1;
    for (int sample = 0; sample < SAMPLES; sample++) begin
      value = AMPLITUDE * $sin(2.0 * PI * ((longint'(sample) * CYCLES) % SAMPLES) / SAMPLES);
      convert(value, '0, registered);
      if ($isunknown(registered)) fail($sformatf("the model gave d %b", registered));
      check_count(registered);
      if (clearance(value) > GUARD_V) begin
        judged++;
        if (code != ideal_code(value))
          fail($sformatf("vin %.4f V gave code %0d, ideal %0d", value, code, ideal_code(value)));
      end
      if ((sample + 1) % 256 == 0)
        $display("flash_encoder_tb: model, %0d of %0d samples, %0d judged, %0d failures",
                 sample + 1, SAMPLES, judged, failures);
    end

    // every input vector must have been checked at least once
    missing = 0;
    for (int pattern = 0; pattern < 64; pattern++) if (!covered[pattern]) missing++;
    if (missing != 0) fail($sformatf("%0d of 64 input vectors never checked", missing));

    // a model that never clears the guard band checks nothing
    if (judged < SAMPLES / 2) fail($sformatf("only %0d of %0d model samples judged", judged, SAMPLES));

    $display("judged = %0d", judged);
    $display("failures = %0d", failures);
    $display("vectors = %0d", vectors);
    $finish;
  end

endmodule
