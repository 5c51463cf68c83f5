* meldflash top-plate settling against strobe
.include ../../circuits/flash_channels.spice
.include comparator_loads.spice

.include ../solver.spice
.include ../lines.spice

* ramp the supply, references and vcm up together from 0 V
Vdd vdd 0 pwl(0 0 100n {vdd})
Vrefp vrefp_source 0 pwl(0 0 100n 1.2)
Rrefp vrefp_source vrefp 50
Vrefn vrefn_source 0 pwl(0 0 100n 0.6)
Rrefn vrefn_source vrefn 50
Vcm vcm_source 0 pwl(0 0 100n 0.9)
Rcm vcm_source vcm 50

* clock two conversions through 50 ohm, clk high while sampling
Vclk clk_source 0 pulse({vdd} 0 200n 100p 100p 49.9n 100n 2)
Rclk clk_source clk 50
Xclockgen clk p1 p1e p2 p2b strobe vdd 0 flash_clockgen
Xboot_t p1e vcm gtop vdd 0 flash_bootstrap
Cw_gt gtop 0 30f

* load strobe with the six comparators' gates
* The comparators' own strobe inputs are tied to vss, so that no preamp fires and kicks
* the top plates while they settle.
XLsn 0 strobe 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLsp vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLspre vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0

* hold each channel's input at its ideal threshold, from 200 ohm with 1 pF at each pin,
* with its own gp and gn bootstraps loaded as the shared lines are
.subckt flash_threshold_input vinp vinn gp gn p1 vdd level=0
Vp source_p 0 pwl(0 0 100n {0.9 + level/2})
Vn source_n 0 pwl(0 0 100n {0.9 - level/2})
Rp source_p vinp 200
Rn source_n vinn 200
Cp vinp 0 1p
Cn vinn 0 1p
Xline_p p1 vinp gp vdd flash_bench_line others=24
Xline_n p1 vinn gn vdd flash_bench_line others=24
.ends flash_threshold_input
Xin0 vinp0 vinn0 gp0 gn0 p1 vdd flash_threshold_input level=-0.375
Xin1 vinp1 vinn1 gp1 gn1 p1 vdd flash_threshold_input level=-0.225
Xin2 vinp2 vinn2 gp2 gn2 p1 vdd flash_threshold_input level=-0.075
Xin3 vinp3 vinn3 gp3 gn3 p1 vdd flash_threshold_input level=0.075
Xin4 vinp4 vinn4 gp4 gn4 p1 vdd flash_threshold_input level=0.225
Xin5 vinp5 vinn5 gp5 gn5 p1 vdd flash_threshold_input level=0.375

* connect the channels and the switch drivers of the next stage
Xm375 vinp0 vinn0 vrefp vrefn vcm gp0 gn0 gtop p2 p2b 0 d0 vdd 0 flash_channel_m375
Xm225 vinp1 vinn1 vrefp vrefn vcm gp1 gn1 gtop p2 p2b 0 d1 vdd 0 flash_channel_m225
Xm75 vinp2 vinn2 vrefp vrefn vcm gp2 gn2 gtop p2 p2b 0 d2 vdd 0 flash_channel_m75
Xp75 vinp3 vinn3 vrefp vrefn vcm gp3 gn3 gtop p2 p2b 0 d3 vdd 0 flash_channel_p75
Xp225 vinp4 vinn4 vrefp vrefn vcm gp4 gn4 gtop p2 p2b 0 d4 vdd 0 flash_channel_p225
Xp375 vinp5 vinn5 vrefp vrefn vcm gp5 gn5 gtop p2 p2b 0 d5 vdd 0 flash_channel_p375
Cd0 d0 0 50f
Cd1 d1 0 50f
Cd2 d2 0 50f
Cd3 d3 0 50f
Cd4 d4 0 50f
Cd5 d5 0 50f

* add the wire loads of each comparator
* The wires stand in for those that the comparator's schematic leaves out, and go once
* its extracted netlist is simulated here.
Xwires0 xm375.xcomparator.xarray.bot_p0 xm375.xcomparator.xarray.bot_p1
+ xm375.xcomparator.xarray.bot_p2 xm375.xcomparator.xarray.bot_p3 xm375.xcomparator.xarray.bot_p4
+ xm375.xcomparator.xarray.bot_p5 xm375.xcomparator.xarray.bot_p6 xm375.xcomparator.xarray.bot_p7
+ xm375.xcomparator.xarray.bot_n0 xm375.xcomparator.xarray.bot_n1 xm375.xcomparator.xarray.bot_n2
+ xm375.xcomparator.xarray.bot_n3 xm375.xcomparator.xarray.bot_n4 xm375.xcomparator.xarray.bot_n5
+ xm375.xcomparator.xarray.bot_n6 xm375.xcomparator.xarray.bot_n7 xm375.xcomparator.top_p
+ xm375.xcomparator.top_n xm375.xcomparator.fp xm375.xcomparator.fn 0 flash_comparator_wires
Xwires1 xm225.xcomparator.xarray.bot_p0 xm225.xcomparator.xarray.bot_p1
+ xm225.xcomparator.xarray.bot_p2 xm225.xcomparator.xarray.bot_p3 xm225.xcomparator.xarray.bot_p4
+ xm225.xcomparator.xarray.bot_p5 xm225.xcomparator.xarray.bot_p6 xm225.xcomparator.xarray.bot_p7
+ xm225.xcomparator.xarray.bot_n0 xm225.xcomparator.xarray.bot_n1 xm225.xcomparator.xarray.bot_n2
+ xm225.xcomparator.xarray.bot_n3 xm225.xcomparator.xarray.bot_n4 xm225.xcomparator.xarray.bot_n5
+ xm225.xcomparator.xarray.bot_n6 xm225.xcomparator.xarray.bot_n7 xm225.xcomparator.top_p
+ xm225.xcomparator.top_n xm225.xcomparator.fp xm225.xcomparator.fn 0 flash_comparator_wires
Xwires2 xm75.xcomparator.xarray.bot_p0 xm75.xcomparator.xarray.bot_p1 xm75.xcomparator.xarray.bot_p2
+ xm75.xcomparator.xarray.bot_p3 xm75.xcomparator.xarray.bot_p4 xm75.xcomparator.xarray.bot_p5
+ xm75.xcomparator.xarray.bot_p6 xm75.xcomparator.xarray.bot_p7 xm75.xcomparator.xarray.bot_n0
+ xm75.xcomparator.xarray.bot_n1 xm75.xcomparator.xarray.bot_n2 xm75.xcomparator.xarray.bot_n3
+ xm75.xcomparator.xarray.bot_n4 xm75.xcomparator.xarray.bot_n5 xm75.xcomparator.xarray.bot_n6
+ xm75.xcomparator.xarray.bot_n7 xm75.xcomparator.top_p xm75.xcomparator.top_n xm75.xcomparator.fp
+ xm75.xcomparator.fn 0 flash_comparator_wires
Xwires3 xp75.xcomparator.xarray.bot_p0 xp75.xcomparator.xarray.bot_p1 xp75.xcomparator.xarray.bot_p2
+ xp75.xcomparator.xarray.bot_p3 xp75.xcomparator.xarray.bot_p4 xp75.xcomparator.xarray.bot_p5
+ xp75.xcomparator.xarray.bot_p6 xp75.xcomparator.xarray.bot_p7 xp75.xcomparator.xarray.bot_n0
+ xp75.xcomparator.xarray.bot_n1 xp75.xcomparator.xarray.bot_n2 xp75.xcomparator.xarray.bot_n3
+ xp75.xcomparator.xarray.bot_n4 xp75.xcomparator.xarray.bot_n5 xp75.xcomparator.xarray.bot_n6
+ xp75.xcomparator.xarray.bot_n7 xp75.xcomparator.top_p xp75.xcomparator.top_n xp75.xcomparator.fp
+ xp75.xcomparator.fn 0 flash_comparator_wires
Xwires4 xp225.xcomparator.xarray.bot_p0 xp225.xcomparator.xarray.bot_p1
+ xp225.xcomparator.xarray.bot_p2 xp225.xcomparator.xarray.bot_p3 xp225.xcomparator.xarray.bot_p4
+ xp225.xcomparator.xarray.bot_p5 xp225.xcomparator.xarray.bot_p6 xp225.xcomparator.xarray.bot_p7
+ xp225.xcomparator.xarray.bot_n0 xp225.xcomparator.xarray.bot_n1 xp225.xcomparator.xarray.bot_n2
+ xp225.xcomparator.xarray.bot_n3 xp225.xcomparator.xarray.bot_n4 xp225.xcomparator.xarray.bot_n5
+ xp225.xcomparator.xarray.bot_n6 xp225.xcomparator.xarray.bot_n7 xp225.xcomparator.top_p
+ xp225.xcomparator.top_n xp225.xcomparator.fp xp225.xcomparator.fn 0 flash_comparator_wires
Xwires5 xp375.xcomparator.xarray.bot_p0 xp375.xcomparator.xarray.bot_p1
+ xp375.xcomparator.xarray.bot_p2 xp375.xcomparator.xarray.bot_p3 xp375.xcomparator.xarray.bot_p4
+ xp375.xcomparator.xarray.bot_p5 xp375.xcomparator.xarray.bot_p6 xp375.xcomparator.xarray.bot_p7
+ xp375.xcomparator.xarray.bot_n0 xp375.xcomparator.xarray.bot_n1 xp375.xcomparator.xarray.bot_n2
+ xp375.xcomparator.xarray.bot_n3 xp375.xcomparator.xarray.bot_n4 xp375.xcomparator.xarray.bot_n5
+ xp375.xcomparator.xarray.bot_n6 xp375.xcomparator.xarray.bot_n7 xp375.xcomparator.top_p
+ xp375.xcomparator.top_n xp375.xcomparator.fp xp375.xcomparator.fn 0 flash_comparator_wires

* Hold the time step under 100 ps from 0.2 ns to 6.2 ns after the judged sampling edge.
* Left to itself, ngspice takes 0.5 ns steps while the top plates settle, and the last
* exit from the band then reads up to 0.2 ns early.
Vguard guard 0 pulse(0 1 300.2n 100p 100p 1p 202p 30)
Rguard guard 0 1k

.control
let band = 0.5m
let worst = 1e3

* judge the second conversion, clk falling at 300 ns and rising at 350 ns
tran 10n 352n
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
meas tran start when v(clk)=$&half fall=2
meas tran stop when v(clk)=$&half rise=2
meas tran strobe_rise when v(strobe)=$&half rise=1 from=$&start
let converting = (time ge start) * (time le stop)
let index = vector(length(time))

* find the last time each top-plate difference leaves the band around its value at stop
foreach channel m375 m225 m75 p75 p225 p375
  let difference = v(x{$channel}.xcomparator.top_p) - v(x{$channel}.xcomparator.top_n)
  meas tran final_$channel find difference at=$&stop
  let deviation = abs(difference - final_$channel)
  let last = vecmax((deviation gt band) * converting * index)
  let settled = start
  if last gt 0
    let next = last + 1
    let before = deviation[$&last]
    let after = deviation[$&next]
    let settled = time[$&last] + (time[$&next] - time[$&last]) * (before - band) / (before - after)
  end
  let slack = -1
  let slack = (strobe_rise - settled) * 1e9
  let final = final_$channel * 1000
  echo "top_difference_{$channel}_mv = $&final"
  echo "slack_{$channel}_ns = $&slack"
  if slack lt worst
    let worst = slack
  end
end
let strobe_slack_ns = worst
echo "strobe_slack_ns = $&strobe_slack_ns"
.endc
.end
