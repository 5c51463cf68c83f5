* meldflash clock generator block bench

* supply ramp and master clock through 50 ohm
Vdd vdd 0 pwl(0 0 100n {vdd})
Vclk clk_source 0 pulse(0 {vdd} 150n 100p 100p 49.9n 100n)
Rclk clk_source clk 50
Xdut clk p1 p1b p1e p1eb p2 p2b strobe vdd 0 flash_clockgen

* gate loads of six channels
XLp1n 0 p1 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1p vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLp1bn 0 p1b 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1bp vdd p1b vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1bw vdd p1b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLp1en 0 p1e 0 0 sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1ep vdd p1e vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLp1ebn 0 p1eb 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1ebp vdd p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=216 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp1ebw vdd p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLp2n 0 p2 0 0 sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLp2bp vdd p2b vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLsn 0 strobe 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
XLsp vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=0 as=0 pd=0 ps=0
XLspre vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0

.save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(strobe) i(vdd)
.tran 1n 470n

* edges of the third conversion: clk falls at 400 ns and rises at 450 ns
.meas tran t_clkf when v(clk)='vdd/2' fall=1 from=390n
.meas tran t_p1ef when v(p1e)='vdd/2' fall=1 from=390n
.meas tran t_p1ebr when v(p1eb)='vdd/2' rise=1 from=390n
.meas tran t_p1f when v(p1)='vdd/2' fall=1 from=390n
.meas tran t_p1br when v(p1b)='vdd/2' rise=1 from=390n
.meas tran t_p2r when v(p2)='vdd/2' rise=1 from=390n
.meas tran t_p2bf when v(p2b)='vdd/2' fall=1 from=390n
.meas tran t_sr when v(strobe)='vdd/2' rise=1 from=390n
.meas tran t_clkr when v(clk)='vdd/2' rise=1 from=440n
.meas tran t_sf when v(strobe)='vdd/2' fall=1 from=440n
.meas tran t_p2f when v(p2)='vdd/2' fall=1 from=440n
.meas tran t_p2br when v(p2b)='vdd/2' rise=1 from=440n
.meas tran t_p1r when v(p1)='vdd/2' rise=1 from=440n
.meas tran t_p1bf when v(p1b)='vdd/2' fall=1 from=440n
.meas tran t_p1er when v(p1e)='vdd/2' rise=1 from=440n
.meas tran t_p1ebf when v(p1eb)='vdd/2' fall=1 from=440n

* falling clk: sampling ends
.meas tran clk_to_p1e_ns param='(t_p1ef-t_clkf)*1e9'
.meas tran p1e_to_p1_ns param='(t_p1f-t_p1ef)*1e9'
.meas tran p1eb_to_p1_ns param='(t_p1f-t_p1ebr)*1e9'
.meas tran p1_to_p2_ns param='(t_p2r-t_p1f)*1e9'
.meas tran p1b_to_p2b_ns param='(t_p2bf-t_p1br)*1e9'
.meas tran float_to_bottom_ns param='(min(t_p1f,t_p1br)-max(t_p1ef,t_p1ebr))*1e9'
.meas tran p2_to_strobe_ns param='(t_sr-t_p2r)*1e9'
.meas tran clk_to_strobe_ns param='(t_sr-t_clkf)*1e9'

* rising clk: reset, then sampling
.meas tran clk_to_strobe_fall_ns param='(t_sf-t_clkr)*1e9'
.meas tran strobe_to_p2_ns param='(t_p2f-t_sf)*1e9'
.meas tran p2_to_p1_ns param='(t_p1r-t_p2f)*1e9'
.meas tran p2_to_p1e_ns param='(t_p1er-t_p2f)*1e9'
.meas tran p2b_to_p1b_ns param='(t_p1bf-t_p2br)*1e9'
.meas tran p2b_to_p1eb_ns param='(t_p1ebf-t_p2br)*1e9'

* supply charge of one cycle
.meas tran charge_cycle integ i(vdd) from=350n to=450n
.meas tran charge_pc param='-charge_cycle*1e12'
.end
