* meldflash array tracking and junction bench
.include ../../circuits/flash_array.spice
.include ../../circuits/flash_preamp.spice
.include comparator_loads.spice
.include ../lines.spice

* ramp the supply, references and vcm up together from 0 V
Vdd vdd 0 pwl(0 0 100n {vdd})
Vrefp vrefp_source 0 pwl(0 0 100n 1.2)
Rrefp vrefp_source vrefp 50
Vrefp_meter vrefp vrefp_array 0
Vrefn vrefn_source 0 pwl(0 0 100n 0.6)
Rrefn vrefn_source vrefn 50
Vrefn_meter vrefn vrefn_array 0
Vcm vcm_source 0 pwl(0 0 100n 0.9)
Rcm vcm_source vcm 50

* drive the inputs at -600 mV for the conversions at 200 ns and 300 ns, at +600 mV from
* 360 ns for the one at 400 ns, then ramp vinp at 10 mV/ns through mid-rail in track
Vinp vinp_source 0 pwl(0 0 100n 0.6 360n 0.6 361n 1.2 452n 1.2 453n 0.7 493n 1.1)
Vinn vinn_source 0 pwl(0 0 100n 1.2 360n 1.2 361n 0.6 452n 0.6 453n 0.9)
Rinp vinp_source vinp 200
Rinn vinn_source vinn 200
Cinp vinp 0 1p
Cinn vinn 0 1p
Vinp_meter vinp vinp_array 0
Vinn_meter vinn vinn_array 0

* clock three conversions, clk high while sampling, and hold it high after 450 ns
Vclk clk_source 0 pulse({vdd} 0 200n 100p 100p 49.9n 100n 3)
Rclk clk_source clk 50
Xclockgen clk p1 p1e p2 p2b strobe vdd 0 flash_clockgen

* boosted lines, loaded with the gates of the other five channels and their wire
Xline_p p1 vinp_array gp vdd flash_bench_line others=24
Xline_n p1 vinn_array gn vdd flash_bench_line others=24
Xline_t p1e vcm gtop vdd flash_bench_line others=30

* load the other lines with the gates of the other five channels
XLp2n 0 p2 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp2bp vdd p2b vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLsn 0 strobe 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLsp vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLspre vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0

* add this channel's strobe inverter, which the bench leaves out
XLsinvn 0 strobe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLsinvp vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0

* wire the array as the +375 mV channel (kp = 6, kn = 1)
Xarray vinp_array vinn_array vcm vrefp_array vrefp_array vrefp_array vrefp_array vrefp_array
+ vrefp_array vrefn_array vrefn_array vrefp_array vrefn_array vrefn_array vrefn_array vrefn_array
+ vrefn_array vrefn_array vrefn_array
+ gp gn gtop p2 p2b top_p top_n vdd 0 flash_array

* load the top plates with the preamp as in the comparator, and fp and fn with the
* latch's reset gates
Xpreamp top_n top_p strobe fp fn vdd 0 flash_preamp
XLfp 0 fp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLfn 0 fn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0

* add the wire loads of the array and the preamp
Xwires xarray.bot_p0 xarray.bot_p1 xarray.bot_p2 xarray.bot_p3 xarray.bot_p4 xarray.bot_p5
+ xarray.bot_p6 xarray.bot_p7 xarray.bot_n0 xarray.bot_n1 xarray.bot_n2 xarray.bot_n3
+ xarray.bot_n4 xarray.bot_n5 xarray.bot_n6 xarray.bot_n7 top_p top_n fp fn 0 flash_comparator_wires

* Integrate with Gear. Once the step grows to several nanoseconds in the settled phase,
* the trapezoidal rule rings by 3 uA from step to step at the reference and input nodes,
* which leaves up to 0.5 uA in a mean that should read leakage alone.
.options method=gear

.control

* convert once to charge the boost capacitors from power-up, then at -600 mV and +600 mV
tran 10n 495n
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let junction_ua = 0

let edge = 2
foreach label m600 p600
  meas tran fall_$label when v(clk)=$&half fall=$&edge
  meas tran rise_$label when v(clk)=$&half rise=$&edge
  let start = fall_$label
  let stop = rise_$label
  meas tran p2_$label when v(p2)=$&half rise=1 from=$&start

  * average the currents into the array over the settled conversion phase
  let settled = start + 10n
  foreach pin vrefp vrefn vinp vinn
    meas tran charge_{$pin}_$label integ i({$pin}_meter) from=$&settled to=$&stop
    let current = charge_{$pin}_$label / (stop - settled) * 1e6
    echo "{$pin}_{$label}_ua = $&current"
    if abs(current) gt junction_ua
      let junction_ua = abs(current)
    end
  end

  let edge = edge + 1
end
echo "junction_ua = $&junction_ua"

* Lag of the sampled charge behind the pin, in track, while vinp ramps: the charge
* over C, the mean of bottom less top plate, falls behind vinp - vcm by the slope
* times the lag.
let bottom = (v(xarray.bot_p0) + v(xarray.bot_p1) + v(xarray.bot_p2) + v(xarray.bot_p3) + v(xarray.bot_p4) + v(xarray.bot_p5) + v(xarray.bot_p6) + v(xarray.bot_p7)) / 8
let shortfall = v(vinp_array) - v(vcm) - bottom + v(top_p)
let levels = vector(3)
compose levels values 0.9 0.75 1.05
let count = 0
foreach name lag_ns lag_750mv_ns lag_1050mv_ns
  let level = levels[count]
  meas tran at_$name when v(vinp_array)=$&level rise=1 from=455n
  let instant = at_$name
  let before = instant - 1n
  let after = instant + 1n
  meas tran low_$name find v(vinp_array) at=$&before
  meas tran high_$name find v(vinp_array) at=$&after
  meas tran short_$name find shortfall at=$&instant
  let lag = short_$name / ((high_$name - low_$name) / 2n) * 1e9
  echo "$name = $&lag"
  let count = count + 1
end
.endc
.end
