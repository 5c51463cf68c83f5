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

.save v(clk) v(vdd) v(vinp) v(vinn) v(xflash.p1e) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.save i(vdd) i(vrefp) i(vrefn) i(vinp_meter) i(vinn_meter)
.tran 10n 6.8u

* supply power and reference charge over the 64 judged conversions
.control
run
write sine.raw
meas tran supply_charge integ i(vdd) from=350n to=6.75u
meas tran vrefp_charge integ i(vrefp) from=350n to=6.75u
meas tran vrefn_charge integ i(vrefn) from=350n to=6.75u
let supply = v(vdd)[length(v(vdd)) - 1]
let power_uw = -supply_charge / 6.4u * supply * 1e6
let vrefp_charge_pc = -vrefp_charge / 64 * 1e12
let vrefn_charge_pc = -vrefn_charge / 64 * 1e12
echo "power_uw = $&power_uw"
echo "vrefp_charge_pc = $&vrefp_charge_pc"
echo "vrefn_charge_pc = $&vrefn_charge_pc"
.endc
.end
