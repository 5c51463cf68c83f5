// meldflash real-number model
`timescale 1ns / 1ps

module flash_model #(
    parameter int SEED = 1
) (
    input  real        vin,
    input  logic       clk,
    output logic [5:0] d
);

  // per channel, from the block runs: threshold offset (V), noise sigma (V),
  // decision time t0 (ns) and regeneration time constant tau (ns)
  real offset[6];
  real threshold[6];
  real sigma[6];
  real t0[6];
  real tau[6];

  int seed;
  real overdrive;
  real delay_ns;

  // read the block figures: one channel a line, offset_v sigma_v t0_ns tau_ns.
  // A line that starts with no number, such as a '#' comment or a blank line, is
  // skipped; a garbled data line then leaves a channel short, which is fatal.
  initial begin
    reg [8*200-1:0] path;
    reg [8*200-1:0] line;
    int file;
    int count;
    int channel;
    real first;
    real second;
    real third;
    real fourth;

    seed = SEED;
    d = '0;
    if (!$value$plusargs("parameters=%s", path)) begin
      $display("flash_model: no +parameters=FILE");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("flash_model: cannot open %0s", path);
      $fatal(1);
    end
    channel = 0;
    while ($fgets(line, file)) begin
      count = $sscanf(line, "%f %f %f %f", first, second, third, fourth);
      if (count > 0) begin
        if (channel == 6 || count != 4 || second < 0.0 || third <= 0.0 || fourth <= 0.0) begin
          $display("flash_model: %0s, data line %0d: bad or extra line", path, channel + 1);
          $fatal(1);
        end
        offset[channel] = first;
        sigma[channel] = second;
        t0[channel] = third;
        tau[channel] = fourth;
        threshold[channel] = (channel - 2.5) * 0.150 + first;
        channel++;
      end
    end
    $fclose(file);
    if (channel != 6) begin
      $display("flash_model: %0s holds %0d of 6 channels", path, channel);
      $fatal(1);
    end
  end

  // decide every channel on the sampling edge, each output after its own
  // regeneration time t0 + tau * ln(1 V / |overdrive|). $dist_normal returns an
  // integer, so the unit normal draw is taken in millionths.
  always @(negedge clk) begin
    for (int k = 0; k < 6; k++) begin
      overdrive = vin - threshold[k] + sigma[k] * $dist_normal(seed, 0, 1000000) / 1.0e6;
      delay_ns = t0[k] + tau[k] * $ln(1.0 / ((overdrive < 0.0 ? -overdrive : overdrive) + 1e-15));
      d[k] <= #(delay_ns) (overdrive > 0.0);
    end
  end

endmodule
