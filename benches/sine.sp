* meldflash near-Nyquist sine at 10 MS/s
.include ../circuits/flash.spice
.include fixture.spice

* 590 mV peak differential at 4.84375 MHz (31/64 of the clock); the source phase of 24.12
* degrees at t = 0 puts the first judged sampling edge (400 ns) at 1.7 degrees
Vinp vinp_source 0 sin(0.9 0.295 4.84375meg 0 0 24.12)
Vinn vinn_source 0 sin(0.9 0.295 4.84375meg 0 0 204.12)

.save v(clk) v(vdd) v(vinp) v(vinn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vdd) i(vrefp) i(vrefn)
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
