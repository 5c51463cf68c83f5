* meldflash array tracking and junction bench
.include ../../circuits/flash_array.spice
.include ../../circuits/flash_preamp.spice
.include comparator_loads.spice

* ramp the supply, references and vcm up together from 0 V
* The dc values set the operating point of the .ac runs, where no ramp applies.
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Vrefp vrefp_source 0 dc 1.2 pwl(0 0 100n 1.2)
Rrefp vrefp_source vrefp 50
Vrefp_meter vrefp vrefp_array 0
Vrefn vrefn_source 0 dc 0.6 pwl(0 0 100n 0.6)
Rrefn vrefn_source vrefn 50
Vrefn_meter vrefn vrefn_array 0
Vcm vcm_source 0 dc 0.9 pwl(0 0 100n 0.9)
Rcm vcm_source vcm 50

* drive the inputs at mid-rail for the .ac runs, at -600 mV for the conversions at
* 200 ns and 300 ns, and at +600 mV from 360 ns for the one at 400 ns
Vinp vinp_source 0 dc 0.9 ac 1 pwl(0 0 100n 0.6 360n 0.6 361n 1.2)
Vinn vinn_source 0 dc 0.9 pwl(0 0 100n 1.2 360n 1.2 361n 0.6)
Rinp vinp_source vinp 200
Rinn vinn_source vinn 200
Cinp vinp 0 1p
Cinn vinn 0 1p
Vinp_meter vinp vinp_array 0
Vinn_meter vinn vinn_array 0

* clock three conversions, clk high while sampling
* At the operating point clk is high, so the generator holds the track levels (p1, p1e
* and p2b high, p1b, p1eb, p2 and strobe low).
Vclk clk_source 0 dc {vdd} pulse({vdd} 0 200n 100p 100p 49.9n 100n 3)
Rclk clk_source clk 50
Xclockgen clk p1 p1b p1e p1eb p2 p2b strobe vdd 0 flash_clockgen

* load the clock lines with the gates of the other five channels
XLp1n 0 p1 0 0 sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1p vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLp1bn 0 p1b 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1bp vdd p1b vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1bw vdd p1b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLp1en 0 p1e 0 0 sky130_fd_pr__nfet_01v8 w=125 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1ep vdd p1e vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLp1ebn 0 p1eb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1ebp vdd p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1ebw vdd p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLp2n 0 p2 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp2bp vdd p2b vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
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
+ p1 p1b p1e p1eb p2 p2b top_p top_n vdd 0 flash_array

* load the top plates with the preamp as in the comparator, and fp and fn with the
* latch's reset gates
Xpreamp top_n top_p strobe fp fn vdd 0 flash_preamp
XLfp 0 fp 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLfn 0 fn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0

* add the wire and well loads of the array and the preamp
Xwires xarray.bot_p0 xarray.bot_p1 xarray.bot_p2 xarray.bot_p3 xarray.bot_p4 xarray.bot_p5
+ xarray.bot_p6 xarray.bot_p7 xarray.bot_n0 xarray.bot_n1 xarray.bot_n2 xarray.bot_n3
+ xarray.bot_n4 xarray.bot_n5 xarray.bot_n6 xarray.bot_n7 top_p top_n fp fn 0 flash_comparator_wires
Xwells xarray.pwell_p xarray.nwell_p xarray.pwell_n xarray.nwell_n xarray.pwell_top xarray.nwell_top
+ vdd 0 flash_array_wells

* Integrate with Gear. Once the step grows to several nanoseconds in the settled phase,
* the trapezoidal rule rings by 3 uA from step to step at the reference and input nodes,
* which leaves up to 0.5 uA in a mean that should read leakage alone.
.options method=gear

.control

* measure the lag of the sampled charge behind the pin, in track
* H is the mean charge of the eight units over the pin, C (v(bot) - v(top_p)) / v(vinp).
let levels = vector(3)
compose levels values 0.9 0.75 1.05
let count = 0
foreach name lag_ns lag_750mv_ns lag_1050mv_ns
  let level = const.levels[const.count]
  alter vinp dc = $&level
  alter vinn dc = $&level
  ac lin 1 1meg 1meg
  let bottom = (v(xarray.bot_p0) + v(xarray.bot_p1) + v(xarray.bot_p2) + v(xarray.bot_p3) + v(xarray.bot_p4) + v(xarray.bot_p5) + v(xarray.bot_p6) + v(xarray.bot_p7)) / 8
  let charge = (bottom - v(top_p)) / v(vinp)
  let lag = -ph(charge) / (2 * pi * 1e6) * 1e9
  echo "$name = $&lag"
  let const.count = const.count + 1
end

* convert once to settle the wells from power-up, then at -600 mV and +600 mV
tran 10n 452n
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let junction_ua = 0

* bound the n+ and p+ nodes of each switched well
let input_p_high = v(vinp_array)
let input_p_low = v(vinp_array)
foreach node bot_p0 bot_p1 bot_p2 bot_p3 bot_p4 bot_p5 bot_p6 bot_p7
  let input_p_high = max(input_p_high, v(xarray.$node))
  let input_p_low = min(input_p_low, v(xarray.$node))
end
let input_n_high = v(vinn_array)
let input_n_low = v(vinn_array)
foreach node bot_n0 bot_n1 bot_n2 bot_n3 bot_n4 bot_n5 bot_n6 bot_n7
  let input_n_high = max(input_n_high, v(xarray.$node))
  let input_n_low = min(input_n_low, v(xarray.$node))
end
let top_high = max(v(vcm), max(v(top_p), v(top_n)))
let top_low = min(v(vcm), min(v(top_p), v(top_n)))
let forward_pwell_p = v(xarray.pwell_p) - input_p_low
let forward_nwell_p = input_p_high - v(xarray.nwell_p)
let forward_pwell_n = v(xarray.pwell_n) - input_n_low
let forward_nwell_n = input_n_high - v(xarray.nwell_n)
let forward_pwell_top = v(xarray.pwell_top) - top_low
let forward_nwell_top = top_high - v(xarray.nwell_top)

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

  * find the wells when p2 rises, and their worst forward bias over the conversion and
  * over the last 10 ns of sampling before it
  let time_p2 = p2_$label
  let converting = (time ge start) * (time le stop)
  let sampling = (time ge start - 10n) * (time le start)
  foreach well pwell_p nwell_p pwell_n nwell_n pwell_top nwell_top
    meas tran {$well}_at_p2_{$label}_v find v(xarray.$well) at=$&time_p2
    let forward = vecmax(forward_$well * converting - 10 * (1 - converting)) * 1000
    echo "{$well}_forward_{$label}_mv = $&forward"
    let forward = vecmax(forward_$well * sampling - 10 * (1 - sampling)) * 1000
    echo "{$well}_forward_sampling_{$label}_mv = $&forward"
  end
  let edge = edge + 1
end
echo "junction_ua = $&junction_ua"
.endc
.end
