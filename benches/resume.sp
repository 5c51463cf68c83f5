* meldflash conversions after a long idle
.include ../circuits/flash.spice
.include fixture_unclocked.spice

* Convert at 200 ns (dummy), 300 ns and 400 ns, hold clk high from 450 ns for 100 us,
* then convert at 100.45 us and 100.55 us, and hold it high again.
.param idle_end=100.45u
Vclk clk_source 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 250n 0 250.1n {vdd}
+ 300n {vdd} 300.1n 0 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0 450n 0 450.1n {vdd}
+ {idle_end} {vdd} {idle_end+0.1n} 0 {idle_end+50n} 0 {idle_end+50.1n} {vdd}
+ {idle_end+100n} {vdd} {idle_end+100.1n} 0 {idle_end+150n} 0 {idle_end+150.1n} {vdd})
Rclk clk_source clk 50

* +500 mV through the first conversions, then -500 mV from 10 us on, while clk is high
Vinp vinp_source 0 pwl(0 0 100n 1.15 10u 1.15 11u 0.65)
Vinn vinn_source 0 pwl(0 0 100n 0.65 10u 0.65 11u 1.15)

* The step may grow to 1 us while nothing moves through the hold, and the clock's
* corners bring it back down at every edge.
.save v(clk) v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xflash.gp) v(xflash.gn) v(xflash.gt) v(vinp) v(vinn) v(vcm)
.tran 1u 100.61u

.control
run
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2

* read each code 1 ns before clk rises
let ends = vector(3)
compose ends values 449n 100.499u 100.599u
let codes = vector(3)
let index = 0
while index < 3
  let instant = ends[index]
  let code = 0
  foreach bit d0 d1 d2 d3 d4 d5
    meas tran level_$bit find v($bit) at=$&instant
    let code = code + (level_$bit gt half)
  end
  let codes[index] = code
  let index = index + 1
end
let before = codes[0]
let first = codes[1]
let second = codes[2]
echo "code_before_idle = $&before"
echo "code_first = $&first"
echo "code_second = $&second"

* both conversions after the hold must give code 0 for -500 mV
let resume_errors = (first ne 0) + (second ne 0)
echo "resume_errors = $&resume_errors"

* the lines' lead over their sources at the end of the hold
let instant = 100.449u
meas tran gp_end find v(xflash.gp) at=$&instant
meas tran gn_end find v(xflash.gn) at=$&instant
meas tran gt_end find v(xflash.gt) at=$&instant
meas tran vinp_end find v(vinp) at=$&instant
meas tran vinn_end find v(vinn) at=$&instant
meas tran vcm_end find v(vcm) at=$&instant
let lead_end_vdd = min(gp_end - vinp_end, min(gn_end - vinn_end, gt_end - vcm_end)) / supply
echo "lead_end_vdd = $&lead_end_vdd"
.endc
.end
