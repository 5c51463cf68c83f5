* flash comparator SR latch
.subckt flash_srlatch set reset q vdd vss

* invert each latch output
* minimum gates: small, equal loads on outp and outn
XMsip set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsin set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrip reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrin reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* accept one output high only while the other is low
* While outp and outn rise together both are seen high or both low, so neither side
* fires and the latch holds. The PMOS driven by the latch output sits at the vdd end
* of each stack, so its drain is at vdd through every reset and its load on outp and
* outn does not depend on the last decision.
XMsbp set_only_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMsap set_only set_b set_only_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMsan set_only set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsbn set_only reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrbp reset_only_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMrap reset_only reset_b reset_only_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMran reset_only reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrbn reset_only set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* store the decision in a NOR latch, state high after set
* series PMOS 1.26 um against the 0.42 um pull-downs for a mid-rail trip
XMqap state_mid reset_only vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMqbp state state_b state_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMqan state reset_only vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqbn state state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbap state_b_mid set_only vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMbbp state_b state state_b_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMban state_b set_only vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbbn state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive q
* two stages, fanout about 4, for 50 fF of switch drivers and 10 fF of wire
XMdap q_b state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdan q_b state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdbp q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdbn q q_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends flash_srlatch
