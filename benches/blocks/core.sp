* flash comparator core block bench

* select the corner
* For ss_cold change the library section to ss, vdd to 1.71 and .temp to -20. For ff_hot use ff, 1.89 and 85.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param vcm=0.87

.include ../../circuits/flash_preamp.spice
.include ../../circuits/flash_latch.spice
.include ../../circuits/flash_srlatch.spice

* set the supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe, 45 ns high in a 100 ns period, rising at 10 ns
Vstrobe strobe_source 0 PULSE(0 {vdd} 10n 100p 100p 44.9n 100n)
Rstrobe strobe_source strobe 50

* make strobe_b as the comparator does
XMinvn strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvp strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential input per cycle, changed 20 ns after strobe falls
* The 0.8 mV cycles stand for 1 mV at the comparator input, after the array attenuation.
* cycles 0 to 8 (mV): -50, +0.8, -0.8, +300, -300, +0.1, +0.1, -0.1, -0.1
Vinp inp_source 0 PWL(0 {vcm-25m}
+ 75n {vcm-25m} 75.1n {vcm+0.4m}
+ 175n {vcm+0.4m} 175.1n {vcm-0.4m}
+ 275n {vcm-0.4m} 275.1n {vcm+150m}
+ 375n {vcm+150m} 375.1n {vcm-150m}
+ 475n {vcm-150m} 475.1n {vcm+0.05m}
+ 675n {vcm+0.05m} 675.1n {vcm-0.05m})
Vinn inn_source 0 PWL(0 {vcm+25m}
+ 75n {vcm+25m} 75.1n {vcm-0.4m}
+ 175n {vcm-0.4m} 175.1n {vcm+0.4m}
+ 275n {vcm+0.4m} 275.1n {vcm-150m}
+ 375n {vcm-150m} 375.1n {vcm+150m}
+ 475n {vcm+150m} 475.1n {vcm-0.05m}
+ 675n {vcm-0.05m} 675.1n {vcm+0.05m})

* load the inputs like the array top plates, so kickback shows
Rinp inp_source inp 1k
Cinp inp vss 170f
Rinn inn_source inn 1k
Cinn inn vss 170f

* wire the core as in the comparator
Xpreamp inp inn strobe fp fn vdd vss flash_preamp
Xlatch fp fn strobe_b outp outn vdd vss flash_latch
Xsr outp outn q vdd vss flash_srlatch

* Start the SR latch with q low. Without this the operating point can settle at its metastable midpoint.
.nodeset v(xsr.state)=0 v(xsr.state_b)={vdd}

* load q with the switch drivers
Cload q vss 50f
* estimated wire load
Cwire q vss 10f

.control
save strobe q outp outn fp fn inp inn vdd vdd#branch
tran 5p 910n 0 20p

let supply = v(vdd)[0]
let half = supply/2
set half = "$&half"

* report decision delays, strobe 50 % to q at vdd/2
meas tran delay_p08 trig v(strobe) val=$half td=100n rise=1 targ v(q) val=$half td=100n rise=1
meas tran delay_m08 trig v(strobe) val=$half td=200n rise=1 targ v(q) val=$half td=200n fall=1
meas tran delay_p300 trig v(strobe) val=$half td=300n rise=1 targ v(q) val=$half td=300n rise=1
meas tran delay_m300 trig v(strobe) val=$half td=400n rise=1 targ v(q) val=$half td=400n fall=1

* report supply charge, mean of cycles 1 to 8 and single cycles with q rising, holding and falling
meas tran charge_total integ vdd#branch from=105n to=905n
meas tran charge_rise integ vdd#branch from=505n to=605n
meas tran charge_hold integ vdd#branch from=605n to=705n
meas tran charge_fall integ vdd#branch from=705n to=805n
let charge_mean = -charge_total/8
print charge_mean

* count q crossings in each 0.1 mV cycle at 10, 50 and 90 % of vdd
* Cycles 5 and 7 must give 1 1 1 and cycles 6 and 8 must give 0 0 0.
let last = length(time) - 1
let prev = last - 1
let tmid = (time[1,$&last] + time[0,$&prev])/2
let cycle = 5
while cycle < 9
  let from = cycle*100n + 5n
  let to = from + 100n
  let win = (tmid gt from) * (tmid lt to)
  let low = v(q) gt 0.1*supply
  let mid = v(q) gt 0.5*supply
  let high = v(q) gt 0.9*supply
  let flips_low = mean(abs(low[1,$&last] - low[0,$&prev])*win)*length(win)
  let flips_mid = mean(abs(mid[1,$&last] - mid[0,$&prev])*win)*length(win)
  let flips_high = mean(abs(high[1,$&last] - high[0,$&prev])*win)*length(win)
  echo "cycle $&cycle q crossings at 10/50/90 %: $&flips_low $&flips_mid $&flips_high"
  let cycle = cycle + 1
end

* report idle current, strobe held low
op
let idle_current = -i(vdd)
print idle_current
.endc

.end
