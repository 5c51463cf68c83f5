* meldflash near-Nyquist sine at 10 MS/s
.include ../circuits/flash.spice
.include fixture.spice

* 590 mV peak differential at 4.84375 MHz (31/64 of the clock). The sine starts at
* 100 ns with a source phase of 198.495 degrees, which puts the first judged sampling
* edge (400 ns) at 1.7 degrees, and a series ramp brings each pin up with the supply.
Vinp vinp_sine 0 sin(0.9 0.295 4.84375meg 100n 0 198.495)
Vinp_start vinp_source vinp_sine pwl(0 -0.806420 100n 0)
Vinn vinn_sine 0 sin(0.9 0.295 4.84375meg 100n 0 18.495)
Vinn_start vinn_source vinn_sine pwl(0 -0.993580 100n 0)

* encoder in Icarus on the SR outputs
* Reset is held low through the supply ramp, so the code starts at 0 rather than x, and
* is released at 150 ns, before the first clk rise (250 ns) registers a conversion.
Vrst rst_n 0 pwl(0 0 150n 0 150.1n {vdd})

* d at the post's margins (10 % and 90 %), so a level that it counts as invalid reaches the register as x
Athermometer [d5 d4 d3 d2 d1 d0] [therm5 therm4 therm3 therm2 therm1 therm0] thermometer_bridge
.model thermometer_bridge adc_bridge in_low={0.1*vdd} in_high={0.9*vdd} rise_delay=10p fall_delay=10p

* clk and rst_n at one threshold, half the supply, because a swing through x is one more edge in Verilog
Acontrol [rst_n clk] [rst_n_logic clk_logic] control_bridge
.model control_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* d_cosim fills each vector most significant bit first: {rst_n, clk, therm[5:0]} and code[2:0].
* The bridges take 10 ps, because they stand in for wires. The encoder takes 1 ns: with
* 10 ps, d_cosim cut ngspice's time step back at each code change, and a step rejected
* after that left Icarus ahead of ngspice (time reversal errors).
Aencoder [rst_n_logic clk_logic therm5 therm4 therm3 therm2 therm1 therm0] [code_logic2 code_logic1 code_logic0] encoder
.model encoder d_cosim simulation="ivlng" sim_args=["flash_encoder.vvp"] delay=1n

* an unknown code bit comes out at half the supply, which the post reads as invalid
Acode [code_logic2 code_logic1 code_logic0] [code2 code1 code0] code_bridge
.model code_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

.save v(clk) v(vdd) v(vinp) v(vinn) v(xflash.gt) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.save v(rst_n) v(code0) v(code1) v(code2)
.save i(vdd) i(vrefp) i(vrefn) i(vinp_meter) i(vinn_meter)
.tran 10n 6.8u

.control
* compile the encoder into the run folder, and stop if that fails
shell iverilog -g2012 -s flash_encoder_cosim -o flash_encoder.vvp $ROOT/benches/flash_encoder_cosim.sv $ROOT/rtl/flash_encoder.sv
if $shellstatus > 0
  echo "sine: the encoder did not compile"
  quit 1
end

* ngspice drops trtol to 1 once an A device is present, so set back the default of 7,
* with which the analog figures of this bench were taken
set xtrtol=7
run
write sine.raw

.endc
.end
