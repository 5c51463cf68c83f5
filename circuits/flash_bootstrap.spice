* meldflash bootstrapped gate driver

.subckt flash_bootstrap on source gate vdd vss

* invert on
XMinvn onb on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost capacitor, top plate on boost, bottom plate on base
* 22 x 22 um, about 1.05 pF: eight times the line, for a lead near 0.8 vdd at 1.71 V with 1.2 V on the source
XCboost boost base sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* charge the capacitor to vdd while off
* Its gate is the line itself, so it is on while the line is low and off once the line
* follows boost. l=0.5 and its well on boost hold the line's leakage to vdd while on.
XMcharge boost gate vdd boost sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbase base onb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* place the capacitor between source and line while on
* The top switch's gate goes to base, so no device sees more than about vdd.
XMtop gate pgate boost boost sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsource base gate source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpdown pgate on base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpup pgate on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull the line to vss while off
* The cascode with its gate at vdd keeps the off device's drain under vdd while the line
* sits above the supply. l=0.3 on the lower device: its leakage discharges the line in idle.
XMcascode gate vdd mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoff mid onb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends flash_bootstrap
