* meldflash supply current with the clock held high
.include ../circuits/flash.spice
.include fixture.spice
.param clock_cycles=10

* inputs at mid-scale
Vinp vinp_source 0 pwl(0 0 100n 0.9)
Vinn vinn_source 0 pwl(0 0 100n 0.9)

* Ten conversions end with clk rising at 1150 ns. The current is averaged over the
* last 1 us of a 2 us hold, and over each half of it, so that charge still settling shows.
.save v(clk) i(vdd)
.tran 10n 3.15u
.meas tran idle_all avg i(vdd) from=2.15u to=3.15u
.meas tran idle_first avg i(vdd) from=2.15u to=2.65u
.meas tran idle_second avg i(vdd) from=2.65u to=3.15u
.meas tran current_ua param='-idle_all*1e6'
.meas tran first_half_ua param='-idle_first*1e6'
.meas tran second_half_ua param='-idle_second*1e6'
.end
