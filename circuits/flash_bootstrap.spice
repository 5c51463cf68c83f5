* meldflash bootstrapped gate driver

.subckt flash_bootstrap on source gate vdd vss

* invert on
* PMOS at l=0.18: it stands off the supply in idle, where an l=0.15 PMOS leaks 44 nA/um at ff_hot
XMinvn onb on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold base at vss until the line is up, NAND of on and mid
* Released with base still at vss, the bottom plate swung 0.2 to 0.7 V below vss while
* the capacitor charged the line, and the top switch's gate drive took the supply plus
* that swing. mid is the line seen through the cascode, so no boosted node drives a gate.
XMhtop hold mid hmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhbot hmid on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhpa hold on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhpb hold mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor, top plate on boost, bottom plate on base
* 22 x 22 um, about 1.05 pF, nine times the gp line: a lead near 0.85 vdd at 1.71 V with 1.2 V on the source
XCboost boost base sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* charge the capacitor to vdd while off
* Its gate is the line itself, on while the line is low and off once it follows boost.
* l=0.5 and its well on boost hold its leakage from the line in idle to a few mV in 100 us.
XMcharge boost gate vdd boost sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um holds base within 0.1 V of vss while the line charges from the capacitor
XMbase base hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* place the capacitor between source and line while on
* 1 um top switch: the line rises over about 1 ns, slowly enough for base to be held, and
* at turn-off it lets the line go before the capacitor loses much charge through it
XMtop gate pgate boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um: base follows the source within the sampling phase, with little gate on the line
XMsource base gate source vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the top switch's gate goes to base, so no device sees more than about the supply
XMpdown pgate on base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpup pgate on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull the line to vss while off
* The cascode, gate at vdd, keeps the lower device's drain under vdd while the line sits
* above the supply. At 8 um, twice the lower device, it keeps its own drain to source
* under 1.98 V as the line falls from 2.8 V at ff, 1.89 V; at 4 um it reached 2.03 V.
XMcascode gate vdd mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* l=0.3 against leakage, which would discharge the line in idle
XMoff mid onb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends flash_bootstrap
