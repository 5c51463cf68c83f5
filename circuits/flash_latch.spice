* flash comparator latch
.subckt flash_latch fp fn strobe_b outp outn vdd vss

* switch the tail on strobe_b
* 4 um keeps the tail node near vdd at the balance point, 0.18 length cuts idle leakage 20x at ff_hot
XMtail tail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerate, pull-up side
* 4 um: 1.2 um^2 of gate each for matching, loop gain well above 1 at the balance point
XMpup outp outn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XMpup
XMpun outn outp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerate, pull-down side
* 2 um: 0.3 um^2 of gate each, half the PMOS width for a mid-rail trip
XMndp outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to XMndp
XMndn outn outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold outp and outn low while fp and fn are high
* 3 um: holds the outputs low until fp and fn near the NMOS threshold, so the
* latch starts from the preamp's full difference
XMrsp outp fp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matched to XMrsp
XMrsn outn fn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire of outp and outn to the SR latch
Cw_outp outp vss 2f
Cw_outn outn vss 2f

.ends flash_latch
