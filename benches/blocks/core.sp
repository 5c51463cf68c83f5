* meldflash comparator core block bench
.param vcm=0.87
.param full=0.78

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe, 45 ns high in a 100 ns period, rising at 10 ns
Vstrobe strobe_source 0 pulse(0 {vdd} 10n 100p 100p 44.9n 100n)
Rstrobe strobe_source strobe 50

* strobe inverter as in the comparator
XMSn strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSp strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential input per cycle, changed 20 ns after strobe falls
* Full scale at the core input is 0.8 x 975 mV (the -375 mV channel at +600 mV), and
* 0.8 mV stands for 1 mV at the pins. Each timed and each 0.1 mV decision follows a
* conversion at the opposite full scale.
* cycles 0 to 9 (mV): -780, +0.8, +780, -0.8, -780, +0.1, +0.1, +780, -0.1, -0.1
Vinp inp_source 0 pwl(0 {vcm-full/2}
+ 75n {vcm-full/2} 75.1n {vcm+0.4m}
+ 175n {vcm+0.4m} 175.1n {vcm+full/2}
+ 275n {vcm+full/2} 275.1n {vcm-0.4m}
+ 375n {vcm-0.4m} 375.1n {vcm-full/2}
+ 475n {vcm-full/2} 475.1n {vcm+0.05m}
+ 675n {vcm+0.05m} 675.1n {vcm+full/2}
+ 775n {vcm+full/2} 775.1n {vcm-0.05m})
Vinn inn_source 0 pwl(0 {vcm+full/2}
+ 75n {vcm+full/2} 75.1n {vcm-0.4m}
+ 175n {vcm-0.4m} 175.1n {vcm-full/2}
+ 275n {vcm-full/2} 275.1n {vcm+0.4m}
+ 375n {vcm+0.4m} 375.1n {vcm+full/2}
+ 475n {vcm+full/2} 475.1n {vcm-0.05m}
+ 675n {vcm-0.05m} 675.1n {vcm-full/2}
+ 775n {vcm-full/2} 775.1n {vcm+0.05m})

* load the inputs like the array top plates, so kickback shows
Rinp inp_source inp 1k
Cinp inp vss 170f
Rinn inn_source inn 1k
Cinn inn vss 170f

* core as wired in the comparator
Xpreamp inp inn strobe fp fn vdd vss flash_preamp
Xlatch fp fn strobe_b outp outn vdd vss flash_latch
Xsr outp outn q vdd vss flash_srlatch

* wire loads of the drawn comparator, extracted, which the sub-block schematics leave out
Cw_fp fp vss 11f
Cw_fn fn vss 11f
Cw_outp outp vss 15f
Cw_outn outn vss 15f
Cw_strobe_b strobe_b vss 4f
Cw_q q vss 10f

* switch drivers on q
Cdrivers q vss 50f

* start the SR latch with q low, away from its metastable point
.nodeset v(xsr.state)=0 v(xsr.state_b)={vdd}

.control
save vdd strobe q outp outn fp fn inp inn vdd#branch
tran 5p 1005n 0 20p

let supply = v(vdd)[0]
let half = supply/2
set half = "$&half"

* time each 0.8 mV decision, strobe to q at half supply
meas tran rise_time trig v(strobe) val=$half td=100n rise=1 targ v(q) val=$half td=100n rise=1
meas tran fall_time trig v(strobe) val=$half td=300n rise=1 targ v(q) val=$half td=300n fall=1
let delay_rise_ns = rise_time*1e9
let delay_fall_ns = fall_time*1e9
let decision_ns = max(delay_rise_ns, delay_fall_ns)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "decision_ns = $&decision_ns"

* mark q's crossings of 10, 50 and 90 % of supply between time points
let last = length(time) - 1
let prev = last - 1
let tmid = (time[1,$&last] + time[0,$&prev])/2
let low = v(q) gt 0.1*supply
let mid = v(q) gt 0.5*supply
let high = v(q) gt 0.9*supply
let flips_low = abs(low[1,$&last] - low[0,$&prev])
let flips_mid = abs(mid[1,$&last] - mid[0,$&prev])
let flips_high = abs(high[1,$&last] - high[0,$&prev])

* judge each cycle by its q crossings and by q at its end
* Cycle 0 only sets the SR latch, which the operating point can leave anywhere, and is
* not judged. A cycle whose figures could not be computed keeps -1, which fails both rows.
let expected = vector(10)
compose expected values 0 1 1 0 0 1 1 1 0 0
let glitch_cycles = vector(10)*0 - 1
let wrong_cycles = vector(10)*0 - 1
let glitch_cycles[0] = 0
let wrong_cycles[0] = 0
let before = 0
let cycle = 1
while cycle < 10
  let from = cycle*100n + 5n
  let to = from + 100n
  let win = (tmid gt from) * (tmid lt to)
  let count_low = floor(mean(flips_low*win)*length(win) + 0.5)
  let count_mid = floor(mean(flips_mid*win)*length(win) + 0.5)
  let count_high = floor(mean(flips_high*win)*length(win) + 0.5)
  let want = expected[$&cycle]
  let moves = abs(want - before)
  let glitch_cycles[$&cycle] = abs(count_low - moves) + abs(count_mid - moves) + abs(count_high - moves)
  let window_end = (tmid gt to - 2n) * (tmid lt to - 1n)
  let decided = mean(mid[0,$&prev]*window_end)/mean(window_end) gt 0.5
  let wrong_cycles[$&cycle] = abs(decided - want)
  echo "cycle $&cycle: q crossings at 10/50/90 % $&count_low $&count_mid $&count_high, q $&decided, expected $&want"
  let before = want
  let cycle = cycle + 1
end
let glitches = -1
let wrong_decisions = -1
if vecmin(glitch_cycles) ge 0
  let glitches = floor(mean(glitch_cycles)*10 + 0.5)
end
if vecmin(wrong_cycles) ge 0
  let wrong_decisions = floor(mean(wrong_cycles)*10 + 0.5)
end
echo "glitches = $&glitches"
echo "wrong_decisions = $&wrong_decisions"

* supply charge per conversion
meas tran charge_total integ vdd#branch from=105n to=1005n
let charge_pc = -charge_total/9*1e12
echo "charge_pc = $&charge_pc"
.endc

.end
