* flash comparator latch
.subckt flash_latch fp fn strobe_b outp outn vdd vss

* switch the tail on strobe_b
* 1 um limits crowbar charge, 0.18 length cuts idle leakage 20x at ff_hot
XMtail tail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regenerate, pull-up side
* 1 um: pull-up matched to the tail, small output load
XMpup outp outn tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XMpup
XMpun outn outp tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regenerate, pull-down side
* 0.5 um: regenerates fast with little load on outp and outn
XMndp outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched to XMndp
XMndn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold outp and outn low while fp and fn are high
* 1 x 0.3: holds the outputs low against the tail, longer gate for matching
XMrsp outp fp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XMrsp
XMrsn outn fn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends flash_latch
