* meldflash clock generator and bootstraps block bench
.include ../lines.spice

* supply ramp and master clock through 50 ohm
Vdd vdd 0 pwl(0 0 100n {vdd})
Vclk clk_source 0 pulse(0 {vdd} 150n 100p 100p 49.9n 100n)
Rclk clk_source clk 50
Xdut clk p1 p1e p2 p2b strobe vdd 0 flash_clockgen

* full-scale input and vcm, from their sources, ramped with the supply
Vinp vinp_source 0 pwl(0 0 100n 1.2)
Rinp vinp_source vinp 200
Cinp vinp 0 1p
Vinn vinn_source 0 pwl(0 0 100n 0.6)
Rinn vinn_source vinn 200
Cinn vinn 0 1p
Vcm vcm_source 0 pwl(0 0 100n 0.9)
Rcm vcm_source vcm 50

* boosted lines with the gates of six channels' switches and their wire
* The top-plate line is named gtop here, because the control language reads gt as an operator.
Xline_p p1 vinp gp vdd flash_bench_line others=28.8
Xline_n p1 vinn gn vdd flash_bench_line others=28.8
Xline_t p1e vcm gtop vdd flash_bench_line others=36

* gate loads of six channels on the logic lines
XLp2n 0 p2 0 0 sky130_fd_pr__nfet_01v8 w=57.6 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp2bp vdd p2b vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLsn 0 strobe 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLsp vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLspre vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0

.save v(vdd) v(clk) v(p1) v(p1e) v(p2) v(p2b) v(strobe) v(gp) v(gn) v(gtop) v(vinp) v(vinn) v(vcm) i(vdd)
.tran 1n 470n

.control
run
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2

* A boosted line falls where it crosses half its level before the edge, and counts as
* off, or as conducting again, where it crosses its source plus 0.3 V, below the
* switches' threshold of 0.45 to 0.75 V.
let off_gp = v(gp) - v(vinp) - 0.3
let off_gn = v(gn) - v(vinn) - 0.3
let off_gt = v(gtop) - v(vcm) - 0.3
meas tran gp_on find v(gp) at=395n
meas tran gn_on find v(gn) at=395n
meas tran gt_on find v(gtop) at=395n
let gp_half = gp_on / 2
let gn_half = gn_on / 2
let gt_half = gt_on / 2

* falling clk at 400 ns: sampling ends
meas tran t_clkf when v(clk)=$&half fall=1 from=390n
meas tran t_gtf when v(gtop)=$&gt_half fall=1 from=390n
meas tran t_gpf when v(gp)=$&gp_half fall=1 from=390n
meas tran t_gnf when v(gn)=$&gn_half fall=1 from=390n
meas tran t_gp_off when off_gp=0 fall=1 from=390n
meas tran t_gn_off when off_gn=0 fall=1 from=390n
meas tran t_p2r when v(p2)=$&half rise=1 from=390n
meas tran t_p2bf when v(p2b)=$&half fall=1 from=390n
meas tran t_sr when v(strobe)=$&half rise=1 from=390n

* rising clk at 450 ns: reset, then sampling
meas tran t_clkr when v(clk)=$&half rise=1 from=440n
meas tran t_sf when v(strobe)=$&half fall=1 from=440n
meas tran t_p2f when v(p2)=$&half fall=1 from=440n
meas tran t_p2br when v(p2b)=$&half rise=1 from=440n
meas tran t_gp_on when off_gp=0 rise=1 from=440n
meas tran t_gn_on when off_gn=0 rise=1 from=440n
meas tran t_gt_on when off_gt=0 rise=1 from=440n

* edge order and gaps
let clk_to_gt_ns = (t_gtf - t_clkf) * 1e9
let gt_to_gp_ns = (min(t_gpf, t_gnf) - t_gtf) * 1e9
let lines_off = max(t_gp_off, t_gn_off)
let gp_to_p2_ns = (min(t_p2r, t_p2bf) - lines_off) * 1e9
let clk_to_strobe_ns = (t_sr - t_clkf) * 1e9
let p2_to_strobe_ns = (t_sr - t_p2r) * 1e9
let strobe_to_p2_ns = (t_p2f - t_sf) * 1e9
let references_off = max(t_p2f, t_p2br)
let lines_on = min(t_gp_on, min(t_gn_on, t_gt_on))
let p2_to_lines_ns = (lines_on - references_off) * 1e9
echo "gp_on_v = $&gp_on"
echo "gn_on_v = $&gn_on"
echo "gt_on_v = $&gt_on"
echo "clk_to_gt_ns = $&clk_to_gt_ns"
echo "gt_to_gp_ns = $&gt_to_gp_ns"
echo "gp_to_p2_ns = $&gp_to_p2_ns"
echo "p2_to_strobe_ns = $&p2_to_strobe_ns"
echo "clk_to_strobe_ns = $&clk_to_strobe_ns"
echo "strobe_to_p2_ns = $&strobe_to_p2_ns"
echo "p2_to_lines_ns = $&p2_to_lines_ns"

* supply charge of one cycle
meas tran charge_cycle integ i(vdd) from=350n to=450n
let charge_pc = -charge_cycle * 1e12
echo "charge_pc = $&charge_pc"
.endc
.end
