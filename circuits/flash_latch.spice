* flash comparator latch
.subckt flash_latch fp fn strobe_b outp outn vdd vss

* switch the tail on strobe_b
* 4 um keeps the tail node near vdd at the balance point, 0.18 length cuts idle leakage 20x at ff_hot
XMtail tail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerate, pull-up side
* 6 um: 0.9 um^2 of gate each, so the pair's offset, referred through the preamp, stays
* near 2 mV at the pins with the extracted top plates; wider draws more supply current
* while the reset devices still hold the outputs
XMpup outp outn tail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to XMpup
XMpun outn outp tail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* regenerate, pull-down side
* 2 um: 0.3 um^2 of gate each, whose offset hardly reaches the input
XMndp outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to XMndp
XMndn outn outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold outp and outn low while fp and fn are high
* 6 um: holds the outputs low until fp and fn near the NMOS threshold, so the latch
* starts from the preamp's full difference, and as wide as its offset needs. Draw it
* as one finger, because the kit's NMOS mismatch grows for narrow fingers.
XMrsp outp fp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to XMrsp
XMrsn outn fn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends flash_latch
