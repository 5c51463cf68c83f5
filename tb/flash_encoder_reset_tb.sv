// meldflash encoder reset test
`timescale 1ns / 1ps

module flash_encoder_reset_tb;

  localparam real PERIOD_NS = 100.0;
  localparam int HELD_CYCLES = 3;
  localparam int RELEASED_CYCLES = 8;

  logic clk;
  logic rst_n;
  logic [5:0] therm;
  logic [2:0] code;
  logic [5:0] registered;

  int unknown_bits;
  int failures;
  int samples;
  int seed;
  bit scrambling;

  flash_encoder dut (
      .clk  (clk),
      .rst_n(rst_n),
      .therm(therm),
      .code (code)
  );

  // free-running clock, high while sampling
  initial begin
    clk = 1'b1;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  // While scrambling, therm steps through unknown, floating and random values every
  // 7 ns, out of step with the clock, so that clk rises on unknown inputs too.
  initial begin
    seed = 5;
    therm = 'x;
    scrambling = 1'b1;
    while (scrambling) begin
      #7;
      if (scrambling)
        case ($urandom(seed) % 3)
          0: therm = 'x;
          1: therm = 'z;
          default: therm = 6'($urandom(seed));
        endcase
    end
  end

  // Count the unknown bits of code, and any known code that differs from the expected.
  task automatic sample_code(input logic [2:0] expected, input string phase);
    int unknown = 0;
    samples++;
    for (int k = 0; k < 3; k++) if (code[k] !== 1'b0 && code[k] !== 1'b1) unknown++;
    unknown_bits += unknown;
    if (unknown == 0 && code != expected) begin
      failures++;
      if (failures <= 10) $display("flash_encoder_reset_tb: FAIL at %t, %s: code %0d, expected %0d",
                                   $time, phase, code, expected);
    end
    if (unknown != 0 && unknown_bits <= 30)
      $display("flash_encoder_reset_tb: unknown code %b at %t, %s", code, $time, phase);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    unknown_bits = 0;
    failures = 0;
    samples = 0;
    rst_n = 1'b1;

    // assert reset between clock edges, with the inputs scrambled
    #(2.3 * PERIOD_NS) rst_n = 1'b0;
    #1;
    repeat (HELD_CYCLES * 10) begin
      sample_code(3'd0, "reset held");
      #(PERIOD_NS / 10);
    end
    $display("flash_encoder_reset_tb: reset held %0d cycles, %0d unknown bits", HELD_CYCLES, unknown_bits);

    // known inputs from the next falling clk on, release while clk is low
    @(negedge clk);
    scrambling = 1'b0;
    #1 therm = 6'b000111;
    #(PERIOD_NS / 4) rst_n = 1'b1;

    // check the code registered at every rising clk, sampled across the cycle
    for (int cycle = 0; cycle < RELEASED_CYCLES; cycle++) begin
      @(posedge clk);
      registered = therm;
      #1;
      for (int step = 0; step < 10; step++) begin
        sample_code(3'($countones(registered)), "after release");
        if (step == 5) therm = 6'((1 << ((cycle + 2) % 7)) - 1);
        #(PERIOD_NS / 10);
      end
    end
    $display("flash_encoder_reset_tb: released %0d cycles, %0d samples, %0d unknown bits",
             RELEASED_CYCLES, samples, unknown_bits);

    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_bits);
    $finish;
  end

endmodule
