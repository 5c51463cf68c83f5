* flash comparator preamp
.subckt flash_preamp inp inn strobe fp fn vdd vss

* switch the tail on strobe
* 2 um triode switch: passes the 0.26 mA peak pair current at ss_cold
XMtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrate the input difference
* 4 x 0.75 = 3 um^2 gate: about 2.7 mV Vth sigma for the pair
XMinp fp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XMinp
XMinn fn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge fp and fn
* minimum width: recharges in under 0.5 ns, adds little drain load
XMprep fp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched to XMprep
XMpren fn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrate on fp and fn
* 20 fF each: stretches the integration to about 1 ns, which brings the preamp noise under 0.8 mV
XCfp fp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* matched to XCfp
XCfn fn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends flash_preamp
