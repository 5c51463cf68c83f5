* meldflash whole-circuit fixture
.include fixture_unclocked.spice

* master clock through 50 ohm, high while sampling: sampling ends at 200 ns and every
* 100 ns after, for clock_cycles conversions, and clk then stays high (idle)
.param clock_cycles=100000
Vclk clk_source 0 pulse({vdd} 0 200n 100p 100p 49.9n 100n {clock_cycles})
Rclk clk_source clk 50
