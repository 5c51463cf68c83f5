* flash comparator SR latch
.subckt flash_srlatch set reset q vdd vss

* detect which output leads
* The pull-down source goes to the opposite output, so an input switches only when its output leads the other by a threshold.
* The common-mode rise of outp and outn at small overdrive then activates neither input.
* 1 um strong pull-up keeps set_b high through the common-mode rise
XMsetp set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42 x 0.3 weak pull-down raises the trip point
XMsetn set_b set reset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as the set side
XMrstp reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as the set side
XMrstn reset_b reset set vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* store the decision, state high after set
* minimum width, 0.18 length: off pull-ups leak 20x less at ff_hot
XMsta state set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as above
XMstb state state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84 um series pair: at least the drive of one pull-up
XMstc state set_b state_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pair, as above
XMstd state_mid state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* store the decision, state_b high after reset
* as in the other gate
XMsba state_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as in the other gate
XMsbb state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pair, as in the other gate
XMsbc state_b reset_b state_b_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pair, as in the other gate
XMsbd state_b_mid state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drive q
* 4 x 0.18: 60 fF to vdd/2 in about 0.2 ns at ss_cold, 0.18 length for low idle leakage with q low
XMqp q state_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 um pull-down: same edge rate as the pull-up
XMqn q state_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends flash_srlatch
