* meldflash six channels with their own inputs

.include solver.spice
.include lines.spice

* supply, references and vcm ramp up together from 0 V
Vdd vdd 0 pwl(0 0 100n {vdd})
Vrefp vrefp_source 0 pwl(0 0 100n 1.2)
Rrefp vrefp_source vrefp 50
Vrefn vrefn_source 0 pwl(0 0 100n 0.6)
Rrefn vrefn_source vrefn 50
Vcm vcm_source 0 pwl(0 0 100n 0.9)
Rcm vcm_source vcm 50

* master clock through 50 ohm, high while sampling: sampling ends at 200 ns and every
* 100 ns after. The clock runs through the supply ramp, low until 150 ns, so the boost
* capacitors charge before the first sampling phase and a search can read the first
* conversion.
Vclk clk_source 0 pulse(0 {vdd} 150n 100p 100p 49.9n 100n)
Rclk clk_source clk 50
Xclockgen clk p1 p1e p2 p2b strobe vdd 0 flash_clockgen

* the shared top-plate line, loaded by the six channels as in the whole circuit
Xboot_t p1e vcm gt vdd 0 flash_bootstrap
Cw_gt gt 0 30f

* one differential input for each channel, 200 ohm and 1 pF at each pin, with a meter
* between the pin and the channel. The level sources ramp with the supply to the level
* that a bench sets by alter, and the step sources add a waveform where a bench needs one.
* Each input has its own gp and gn bootstraps, loaded as the shared lines of the whole
* circuit are, with the other five channels' input switches and the lines' wire.
.subckt flash_bench_input vinp vinn gp gn p1 vdd
Vp level_p 0 pwl(0 0 100n 0.9)
Vn level_n 0 pwl(0 0 100n 0.9)
Vstepp source_p level_p pwl(0 0 1 0)
Vstepn source_n level_n pwl(0 0 1 0)
Rp source_p pin_p 200
Rn source_n pin_n 200
Cp pin_p 0 1p
Cn pin_n 0 1p
Vmeterp pin_p vinp 0
Vmetern pin_n vinn 0
Xline_p p1 vinp gp vdd flash_bench_line others=24
Xline_n p1 vinn gn vdd flash_bench_line others=24
.ends flash_bench_input
Xin0 vinp0 vinn0 gp0 gn0 p1 vdd flash_bench_input
Xin1 vinp1 vinn1 gp1 gn1 p1 vdd flash_bench_input
Xin2 vinp2 vinn2 gp2 gn2 p1 vdd flash_bench_input
Xin3 vinp3 vinn3 gp3 gn3 p1 vdd flash_bench_input
Xin4 vinp4 vinn4 gp4 gn4 p1 vdd flash_bench_input
Xin5 vinp5 vinn5 gp5 gn5 p1 vdd flash_bench_input

* channels and the switch drivers of the next stage
Xm375 vinp0 vinn0 vrefp vrefn vcm gp0 gn0 gt p2 p2b strobe d0 vdd 0 flash_channel_m375
Xm225 vinp1 vinn1 vrefp vrefn vcm gp1 gn1 gt p2 p2b strobe d1 vdd 0 flash_channel_m225
Xm75 vinp2 vinn2 vrefp vrefn vcm gp2 gn2 gt p2 p2b strobe d2 vdd 0 flash_channel_m75
Xp75 vinp3 vinn3 vrefp vrefn vcm gp3 gn3 gt p2 p2b strobe d3 vdd 0 flash_channel_p75
Xp225 vinp4 vinn4 vrefp vrefn vcm gp4 gn4 gt p2 p2b strobe d4 vdd 0 flash_channel_p225
Xp375 vinp5 vinn5 vrefp vrefn vcm gp5 gn5 gt p2 p2b strobe d5 vdd 0 flash_channel_p375
Cd0 d0 0 50f
Cd1 d1 0 50f
Cd2 d2 0 50f
Cd3 d3 0 50f
Cd4 d4 0 50f
Cd5 d5 0 50f
