* flash comparator preamp
.subckt flash_preamp inp inn strobe fp fn vdd vss

* switch the tail on strobe
* 3 um triode switch: keeps the pair's sources near ground with the wider pair
XMtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* integrate the input difference
* 8 x 0.75 = 6 um^2 gate: 1.9 mV Vth sigma for the pair, and a wide pair for gm/I
XMinp fp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to XMinp
XMinn fn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* precharge fp and fn
* minimum width: recharges in under 0.5 ns, adds little drain load
XMprep fp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched to XMprep
XMpren fn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrate on fp and fn
* 20 fF each: stretches the integration to about 0.75 ns, which keeps the noise estimate
* near 1 mV. Twice the capacitance takes 0.1 mV off and adds 2 uW to each comparator at tt.
XCfp fp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* matched to XCfp
XCfn fn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends flash_preamp
