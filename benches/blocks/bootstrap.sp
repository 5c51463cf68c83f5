* meldflash bootstrapped gate line bench
.include ../../circuits/flash_array.spice
.include comparator_loads.spice

* ramp the supply, references and vcm up together from 0 V
Vdd vdd 0 pwl(0 0 100n {vdd})
Vrefp vrefp_source 0 pwl(0 0 100n 1.2)
Rrefp vrefp_source vrefp 50
Vrefn vrefn_source 0 pwl(0 0 100n 0.6)
Rrefn vrefn_source vrefn 50
Vcm vcm_source 0 pwl(0 0 100n 0.9)
Rcm vcm_source vcm 50

* drive the inputs at full scale: vinp high for the conversion at 200 ns and through the
* idle hold, vinn high for the conversion at 300 ns
Vinp vinp_source 0 pwl(0 0 100n 1.2 260n 1.2 261n 0.6 360n 0.6 361n 1.2)
Vinn vinn_source 0 pwl(0 0 100n 0.6 260n 0.6 261n 1.2 360n 1.2 361n 0.6)
Rinp vinp_source vinp 200
Rinn vinn_source vinn 200
Cinp vinp 0 1p
Cinn vinn 0 1p

* clock a dummy conversion at 100 ns and the judged ones at 200 ns and 300 ns, then hold
* clk high from 400 ns, the idle state
Vclk clk_source 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd}
+ 250n {vdd} 250.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 400n 0 400.1n {vdd})
Rclk clk_source clk 50
Xclockgen clk p1 p1e p2 p2b strobe vdd 0 flash_clockgen

* load p2 and p2b with the reference switches of the other five channels, and strobe
* with the gates of all six
XLp2n 0 p2 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=80 ad=0 as=0 pd=0 ps=0
XLp2bp vdd p2b vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=80 ad=0 as=0 pd=0 ps=0
XLsn 0 strobe 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLsp vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLspre vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0

* drive each line from its own bootstrap, all three fed through one meter
* The top-plate line is named gtop, because the control language reads gt as an operator.
Vboot vdd vdd_boot 0
Xboot_p p1 vinp gp vdd_boot 0 flash_bootstrap
Xboot_n p1 vinn gn vdd_boot 0 flash_bootstrap
Xboot_t p1e vcm gtop vdd_boot 0 flash_bootstrap

* load the lines with one array wired as the +375 mV channel (kp = 6, kn = 1)
Xarray vinp vinn vcm vrefp vrefp vrefp vrefp vrefp vrefp vrefn vrefn
+ vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ gp gn gtop p2 p2b top_p top_n vdd 0 flash_array
Xwires xarray.bot_p0 xarray.bot_p1 xarray.bot_p2 xarray.bot_p3 xarray.bot_p4 xarray.bot_p5
+ xarray.bot_p6 xarray.bot_p7 xarray.bot_n0 xarray.bot_n1 xarray.bot_n2 xarray.bot_n3
+ xarray.bot_n4 xarray.bot_n5 xarray.bot_n6 xarray.bot_n7 top_p top_n 0 0 0 flash_comparator_wires

* add the gates of the other 40 input switches on gp and gn and of the other 10 top-plate
* switches on gt, and 30 fF of wire on each line
* Their channels sit on the input or vcm, where the other arrays' plates are while they track.
XLgp vinp gp vinp 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=40 ad=6.96 as=6.96 pd=71.2 ps=71.2
XLgn vinn gn vinn 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=40 ad=6.96 as=6.96 pd=71.2 ps=71.2
XLgt vcm gtop vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=8.7 as=8.7 pd=65.8 ps=65.8
Cw_gp gp 0 30f
Cw_gn gn 0 30f
Cw_gt gtop 0 30f

.control

* save the nodes and each judged device's threshold
save all
foreach c p n t
  foreach d xminvn xmhtop xmhbot xmbase xmsource xmpdown xmcascode xmoff
    save @m.xboot_{$c}.{$d}.msky130_fd_pr__nfet_01v8[vth]
  end
  foreach d xminvp xmhpa xmhpb xmcharge xmtop xmpup
    save @m.xboot_{$c}.{$d}.msky130_fd_pr__pfet_01v8[vth]
  end
end
foreach s p n
  foreach u 0 1 2 3 4 5 6 7
    save @m.xarray.xmi{$s}{$u}.msky130_fd_pr__nfet_01v8[vth]
  end
  save @m.xarray.xmt{$s}.msky130_fd_pr__nfet_01v8[vth]
end

* convert with the step held under 20 ps
* A 50 ps limit moved the gate-to-body figure by 70 mV; 10 ps moves it by 5 mV.
tran 10p 420n 0 20p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2

* find the judged conversions' edges: clk rises at 200 ns (a) and 300 ns (b)
meas tran rise_a when v(clk)=$&half rise=2
meas tran fall_a when v(clk)=$&half fall=2
meas tran rise_b when v(clk)=$&half rise=3
meas tran fall_b when v(clk)=$&half fall=3
let judged = (time ge rise_a - 1n) * (time le rise_b + 105n)
let ground = v(vdd) * 0

* measure |Vgs|, |Vgd|, |Vds| and forward junction bias over the judged window
define span(d, g, s) max(vecmax(abs(g - s) * judged), max(vecmax(abs(g - d) * judged), vecmax(abs(d - s) * judged)))
define fwdn(d, s, b) max(vecmax((b - d) * judged), vecmax((b - s) * judged))
define fwdp(d, s, b) max(vecmax((d - b) * judged), vecmax((s - b) * judged))

* measure |Vgb| while the device has no channel
* A device counts as having a channel while its gate is past the nearer of its source
* and drain (the lower for an NMOS, the higher for a PMOS) by more than its own model
* threshold at that instant, body effect included, less 0.3 V. From there on the device
* is in weak inversion: its surface sits near the source's potential, and the oxide
* carries about the threshold's depletion charge, under 1 V here, rather than Vgb. With
* 0.2 V in place of 0.3 V an input switch at 1.2 V read 2.00 V at fs_lowv and -20 C,
* on its way to threshold, a figure that any switch with its body at vss would give.
define gbn(d, g, s, b, vt) vecmax(abs(g - b) * judged * (g - min(s, d) le abs(vt) - 0.3))
define gbp(d, g, s, b, vt) vecmax(abs(g - b) * judged * (max(s, d) - g le abs(vt) - 0.3))

let stress = 0
let stress_gb = 0
let forward = 0

* judge the three bootstraps, with their ports as wired above
let on_p = v(p1)
let on_n = v(p1)
let on_t = v(p1e)
let source_p = v(vinp)
let source_n = v(vinn)
let source_t = v(vcm)
let line_p = v(gp)
let line_n = v(gn)
let line_t = v(gtop)
let vb = v(vdd_boot)
foreach c p n t
  let drive = on_{$c}
  let src = source_{$c}
  let line = line_{$c}
  let onb = v(xboot_{$c}.onb)
  let hold = v(xboot_{$c}.hold)
  let mid = v(xboot_{$c}.mid)
  let hmid = v(xboot_{$c}.hmid)
  let boost = v(xboot_{$c}.boost)
  let base = v(xboot_{$c}.base)
  let pgate = v(xboot_{$c}.pgate)

  * inverter
  let vt = @m.xboot_{$c}.xminvn.msky130_fd_pr__nfet_01v8[vth]
  let stress = max(stress, span(onb, drive, ground))
  let stress_gb = max(stress_gb, gbn(onb, drive, ground, ground, vt))
  let forward = max(forward, fwdn(onb, ground, ground))
  let vt = @m.xboot_{$c}.xminvp.msky130_fd_pr__pfet_01v8[vth]
  let stress = max(stress, span(onb, drive, vb))
  let stress_gb = max(stress_gb, gbp(onb, drive, vb, vb, vt))
  let forward = max(forward, fwdp(onb, vb, vb))

  * base hold
  let vt = @m.xboot_{$c}.xmhtop.msky130_fd_pr__nfet_01v8[vth]
  let stress = max(stress, span(hold, mid, hmid))
  let stress_gb = max(stress_gb, gbn(hold, mid, hmid, ground, vt))
  let forward = max(forward, fwdn(hold, hmid, ground))
  let vt = @m.xboot_{$c}.xmhbot.msky130_fd_pr__nfet_01v8[vth]
  let stress = max(stress, span(hmid, drive, ground))
  let stress_gb = max(stress_gb, gbn(hmid, drive, ground, ground, vt))
  let forward = max(forward, fwdn(hmid, ground, ground))
  let vt = @m.xboot_{$c}.xmhpa.msky130_fd_pr__pfet_01v8[vth]
  let stress = max(stress, span(hold, drive, vb))
  let stress_gb = max(stress_gb, gbp(hold, drive, vb, vb, vt))
  let forward = max(forward, fwdp(hold, vb, vb))
  let vt = @m.xboot_{$c}.xmhpb.msky130_fd_pr__pfet_01v8[vth]
  let stress = max(stress, span(hold, mid, vb))
  let stress_gb = max(stress_gb, gbp(hold, mid, vb, vb, vt))
  let forward = max(forward, fwdp(hold, vb, vb))

  * capacitor charge and bottom plate
  let vt = @m.xboot_{$c}.xmcharge.msky130_fd_pr__pfet_01v8[vth]
  let stress = max(stress, span(boost, line, vb))
  let stress_gb = max(stress_gb, gbp(boost, line, vb, boost, vt))
  let forward = max(forward, fwdp(boost, vb, boost))
  let vt = @m.xboot_{$c}.xmbase.msky130_fd_pr__nfet_01v8[vth]
  let stress = max(stress, span(base, hold, ground))
  let stress_gb = max(stress_gb, gbn(base, hold, ground, ground, vt))
  let forward = max(forward, fwdn(base, ground, ground))

  * top switch, source switch and the top switch's gate
  let vt = @m.xboot_{$c}.xmtop.msky130_fd_pr__pfet_01v8[vth]
  let stress = max(stress, span(line, pgate, boost))
  let stress_gb = max(stress_gb, gbp(line, pgate, boost, boost, vt))
  let forward = max(forward, fwdp(line, boost, boost))
  let vt = @m.xboot_{$c}.xmsource.msky130_fd_pr__nfet_01v8[vth]
  let stress = max(stress, span(base, line, src))
  let stress_gb = max(stress_gb, gbn(base, line, src, ground, vt))
  let forward = max(forward, fwdn(base, src, ground))
  let vt = @m.xboot_{$c}.xmpdown.msky130_fd_pr__nfet_01v8[vth]
  let stress = max(stress, span(pgate, drive, base))
  let stress_gb = max(stress_gb, gbn(pgate, drive, base, ground, vt))
  let forward = max(forward, fwdn(pgate, base, ground))
  let vt = @m.xboot_{$c}.xmpup.msky130_fd_pr__pfet_01v8[vth]
  let stress = max(stress, span(pgate, drive, vb))
  let stress_gb = max(stress_gb, gbp(pgate, drive, vb, vb, vt))
  let forward = max(forward, fwdp(pgate, vb, vb))

  * line pull-down
  let vt = @m.xboot_{$c}.xmcascode.msky130_fd_pr__nfet_01v8[vth]
  let stress = max(stress, span(line, vb, mid))
  let stress_gb = max(stress_gb, gbn(line, vb, mid, ground, vt))
  let forward = max(forward, fwdn(line, mid, ground))
  let vt = @m.xboot_{$c}.xmoff.msky130_fd_pr__nfet_01v8[vth]
  let stress = max(stress, span(mid, onb, ground))
  let stress_gb = max(stress_gb, gbn(mid, onb, ground, ground, vt))
  let forward = max(forward, fwdn(mid, ground, ground))
end

* judge the array's switches on the lines
* The gates of the other switches see the same line and input as these.
foreach s p n
  let line = v(g{$s})
  let src = v(vin{$s})
  foreach u 0 1 2 3 4 5 6 7
    let bottom = v(xarray.bot_{$s}{$u})
    let vt = @m.xarray.xmi{$s}{$u}.msky130_fd_pr__nfet_01v8[vth]
    let stress = max(stress, span(bottom, line, src))
    let stress_gb = max(stress_gb, gbn(bottom, line, src, ground, vt))
    let forward = max(forward, fwdn(bottom, src, ground))
  end
  let top = v(top_{$s})
  let vt = @m.xarray.xmt{$s}.msky130_fd_pr__nfet_01v8[vth]
  let stress = max(stress, span(top, line_t, source_t))
  let stress_gb = max(stress_gb, gbn(top, line_t, source_t, ground, vt))
  let forward = max(forward, fwdn(top, source_t, ground))
end
echo "stress_v = $&stress"
echo "stress_gb_v = $&stress_gb"
echo "forward_v = $&forward"

* measure each line's lead over its source from 5 ns after clk rises until clk falls
* A line's fall runs from clk falling to the line through half its level, and its rise
* from clk rising to the line at 90 % of that level. The kick is a source's dip in the
* 3 ns after clk falls.
let lead_min = 10
let kick = 0
foreach c p n t
  let fall_{$c} = 0
  let rise_{$c} = 0
end
foreach k a b
  let rise_k = rise_{$k}
  let fall_k = fall_{$k}
  let tracking = (time ge rise_k + 5n) * (time le fall_k)
  let before_fall = (time le fall_k) * (time ge fall_k - 0.1n)
  let after_fall = (time ge fall_k) * (time le fall_k + 3n)
  foreach c p n t
    let lead = line_{$c} - source_{$c}
    let lead_min = min(lead_min, vecmin(lead + 10 * (1 - tracking)))
    let level = vecmax(line_{$c} * before_fall)
    let half_level = level / 2
    let high_level = 0.9 * level
    meas tran line_fall when line_{$c}=$&half_level fall=1 from=$&fall_k
    meas tran line_rise when line_{$c}=$&high_level rise=1 from=$&rise_k
    let fall_{$c} = max(fall_{$c}, line_fall - fall_k)
    let rise_{$c} = max(rise_{$c}, line_rise - rise_k)
    let before = vecmax(source_{$c} * before_fall)
    let kick = max(kick, before - vecmin(source_{$c} + 10 * (1 - after_fall)))
  end
end
let lead_vdd = lead_min / supply
let gp_fall_ns = fall_p * 1e9
let gn_fall_ns = fall_n * 1e9
let gt_fall_ns = fall_t * 1e9
let gp_rise_ns = rise_p * 1e9
let gn_rise_ns = rise_n * 1e9
let gt_rise_ns = rise_t * 1e9
let kick_mv = kick * 1e3
echo "lead_vdd = $&lead_vdd"
echo "gp_fall_ns = $&gp_fall_ns"
echo "gn_fall_ns = $&gn_fall_ns"
echo "gt_fall_ns = $&gt_fall_ns"
echo "gp_rise_ns = $&gp_rise_ns"
echo "gn_rise_ns = $&gn_rise_ns"
echo "gt_rise_ns = $&gt_rise_ns"
echo "kick_mv = $&kick_mv"

* measure the supply power of the three bootstraps over the conversion at 200 ns
meas tran boot_charge integ i(vboot) from=$&rise_a to=$&rise_b
let boot_power_uw = boot_charge * supply / (rise_b - rise_a) * 1e6
echo "boot_power_uw = $&boot_power_uw"

* run again through the idle hold and read each line's lead 100 us after clk rises
* The step may grow to 1 us while nothing moves, so the edges before the hold are
* coarser here than in the first run, which gives every other figure.
tran 10p 100.41u 0 1u
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
meas tran idle_rise when v(clk)=$&half rise=4
let idle_at = idle_rise + 100u
meas tran idle_p find v(gp) at=$&idle_at
meas tran idle_n find v(gn) at=$&idle_at
meas tran idle_t find v(gtop) at=$&idle_at
meas tran idle_source_p find v(vinp) at=$&idle_at
meas tran idle_source_n find v(vinn) at=$&idle_at
meas tran idle_source_t find v(vcm) at=$&idle_at
let idle_lead = min(idle_p - idle_source_p, min(idle_n - idle_source_n, idle_t - idle_source_t))
let idle_lead_vdd = idle_lead / supply
echo "idle_lead_vdd = $&idle_lead_vdd"
.endc
.end
