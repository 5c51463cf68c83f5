* meldflash drawn +375 mV comparator, threshold search
.include ../circuits/flash_clockgen.spice
.include ../circuits/flash_bootstrap.spice
.include ../circuits/flash_channels.spice
.include guard.spice
.include lines.spice

.include solver.spice

* supply, references and vcm ramp up together from 0 V
Vdd vdd 0 pwl(0 0 100n {vdd})
Vrefp vrefp_source 0 pwl(0 0 100n 1.2)
Rrefp vrefp_source vrefp 50
Vrefn vrefn_source 0 pwl(0 0 100n 0.6)
Rrefn vrefn_source vrefn 50
Vcm vcm_source 0 pwl(0 0 100n 0.9)
Rcm vcm_source vcm 50

* master clock through 50 ohm, high while sampling, sampling ends at 200 ns
* The clock runs through the supply ramp, low until 150 ns, so the boost capacitors
* charge before the first sampling phase, whose conversion the search reads.
Vclk clk_source 0 pulse(0 {vdd} 150n 100p 100p 49.9n 100n)
Rclk clk_source clk 50
Xclockgen clk p1 p1e p2 p2b strobe vdd 0 flash_clockgen

* boosted lines, each loaded with the switches of the other five channels and its wire
Xline_p p1 vinp gp vdd flash_bench_line others=24
Xline_n p1 vinn gn vdd flash_bench_line others=24
Xline_t p1e vcm gt vdd flash_bench_line others=30

* input pins from 200 ohm with 1 pF each; the sources ramp with the supply to the
* level that the search sets by alter
Vp source_p 0 pwl(0 0 100n 0.9)
Vn source_n 0 pwl(0 0 100n 0.9)
Rp source_p vinp 200
Rn source_n vinn 200
Cp vinp 0 1p
Cn vinn 0 1p

* the +375 mV channel and the switch drivers of the next stage
Xp375 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d vdd 0 flash_channel_p375
Cd d 0 50f

* Eight halvings of the 80 mV window around +375 mV, each pass from a supply ramp,
* reading the first conversion. A threshold that the window never brackets is
* reported one step beyond the window's edge.
.control
let ideal = 0.375
let lo = ideal - 0.040
let hi = ideal + 0.040
let mid = ideal
let x = 0
let seen_low = 0
let seen_high = 0
let pass = 0
while pass < 8
  let const.mid = (const.lo + const.hi) / 2

  * set the input to the middle of the bracket
  let const.x = 0.9 + const.mid / 2
  alter @vp[pwl] = [ 0 0 100n $&const.x ]
  let const.x = 0.9 - const.mid / 2
  alter @vn[pwl] = [ 0 0 100n $&const.x ]

  * convert and read d before clk rises again
  tran 10n 252n
  meas tran level find v(d) at=249n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let decision = level gt half

  * keep the half of the bracket that holds the threshold
  let const.hi = decision * const.mid + (1 - decision) * const.hi
  let const.lo = (1 - decision) * const.mid + decision * const.lo
  let const.seen_high = const.seen_high + decision
  let const.seen_low = const.seen_low + 1 - decision
  destroy
  let const.pass = const.pass + 1
end
setplot const

let crossed = (seen_low gt 0) and (seen_high gt 0)
let step = hi - lo
let outside = (seen_high eq 0) * (ideal + 0.040 + step) + (seen_low eq 0) * (ideal - 0.040 - step)
let threshold_mv = 1000 * (crossed * (lo + hi) / 2 + (1 - crossed) * outside)
let threshold_error_mv = abs(threshold_mv - 1000 * ideal)
echo "threshold_mv = $&threshold_mv"
echo "threshold_error_mv = $&threshold_error_mv"
.endc
.end
