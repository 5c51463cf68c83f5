* meldflash threshold-sampling array

.subckt flash_array vinp vinn vcm ref_p0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_n0 ref_n1 ref_n2 ref_n3 ref_n4 ref_n5 ref_n6 ref_n7 p1 p1b p1e p1eb p2 p2b top_p top_n vdd vss

* positive side, vinp
XCp0 top_p bot_p0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ 20 fF unit: kT/C 0.3 mV with eight per side
XMIp0n bot_p0 p1 vinp vinp sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ input switch, body at the input in its own well: 0.2 ns lag at ss_cold
XMIp0p bot_p0 p1b vinp vinp sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ own n-well at the input, l=0.2 against leakage
XMRp0n bot_p0 p2 ref_p0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ reference switch: Vrefn through the NMOS
XMRp0p bot_p0 p2b ref_p0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ Vrefp through the PMOS, settles in 1 ns at ss_cold
Cw_bot_p0 bot_p0 vss 1.5f    $ estimated bottom plate and wire to substrate
XCp1 top_p bot_p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp1n bot_p1 p1 vinp vinp sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIp1p bot_p1 p1b vinp vinp sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp1n bot_p1 p2 ref_p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp1p bot_p1 p2b ref_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_p1 bot_p1 vss 1.5f
XCp2 top_p bot_p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp2n bot_p2 p1 vinp vinp sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIp2p bot_p2 p1b vinp vinp sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp2n bot_p2 p2 ref_p2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp2p bot_p2 p2b ref_p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_p2 bot_p2 vss 1.5f
XCp3 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp3n bot_p3 p1 vinp vinp sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIp3p bot_p3 p1b vinp vinp sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp3n bot_p3 p2 ref_p3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp3p bot_p3 p2b ref_p3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_p3 bot_p3 vss 1.5f
XCp4 top_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp4n bot_p4 p1 vinp vinp sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIp4p bot_p4 p1b vinp vinp sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp4n bot_p4 p2 ref_p4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp4p bot_p4 p2b ref_p4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_p4 bot_p4 vss 1.5f
XCp5 top_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp5n bot_p5 p1 vinp vinp sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIp5p bot_p5 p1b vinp vinp sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp5n bot_p5 p2 ref_p5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp5p bot_p5 p2b ref_p5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_p5 bot_p5 vss 1.5f
XCp6 top_p bot_p6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp6n bot_p6 p1 vinp vinp sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIp6p bot_p6 p1b vinp vinp sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp6n bot_p6 p2 ref_p6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp6p bot_p6 p2b ref_p6 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_p6 bot_p6 vss 1.5f
XCp7 top_p bot_p7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp7n bot_p7 p1 vinp vinp sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIp7p bot_p7 p1b vinp vinp sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp7n bot_p7 p2 ref_p7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp7p bot_p7 p2b ref_p7 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_p7 bot_p7 vss 1.5f
XMTpn top_p p1e vcm vcm sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ ten unit gates, body at vcm in its own well: 1.6 kohm at ss_cold
XMTpp top_p p1eb vcm vcm sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ carries eight units at mid-rail
Cw_top_p top_p vss 8f    $ estimated top-plate wire to the preamp

* negative side, vinn
XCn0 top_n bot_n0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ 20 fF unit: kT/C 0.3 mV with eight per side
XMIn0n bot_n0 p1 vinn vinn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ input switch, body at the input in its own well: 0.2 ns lag at ss_cold
XMIn0p bot_n0 p1b vinn vinn sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ own n-well at the input, l=0.2 against leakage
XMRn0n bot_n0 p2 ref_n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ reference switch: Vrefn through the NMOS
XMRn0p bot_n0 p2b ref_n0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ Vrefp through the PMOS, settles in 1 ns at ss_cold
Cw_bot_n0 bot_n0 vss 1.5f    $ estimated bottom plate and wire to substrate
XCn1 top_n bot_n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn1n bot_n1 p1 vinn vinn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIn1p bot_n1 p1b vinn vinn sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn1n bot_n1 p2 ref_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn1p bot_n1 p2b ref_n1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_n1 bot_n1 vss 1.5f
XCn2 top_n bot_n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn2n bot_n2 p1 vinn vinn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIn2p bot_n2 p1b vinn vinn sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn2n bot_n2 p2 ref_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn2p bot_n2 p2b ref_n2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_n2 bot_n2 vss 1.5f
XCn3 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn3n bot_n3 p1 vinn vinn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIn3p bot_n3 p1b vinn vinn sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn3n bot_n3 p2 ref_n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn3p bot_n3 p2b ref_n3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_n3 bot_n3 vss 1.5f
XCn4 top_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn4n bot_n4 p1 vinn vinn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIn4p bot_n4 p1b vinn vinn sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn4n bot_n4 p2 ref_n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn4p bot_n4 p2b ref_n4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_n4 bot_n4 vss 1.5f
XCn5 top_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn5n bot_n5 p1 vinn vinn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIn5p bot_n5 p1b vinn vinn sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn5n bot_n5 p2 ref_n5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn5p bot_n5 p2b ref_n5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_n5 bot_n5 vss 1.5f
XCn6 top_n bot_n6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn6n bot_n6 p1 vinn vinn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIn6p bot_n6 p1b vinn vinn sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn6n bot_n6 p2 ref_n6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn6p bot_n6 p2b ref_n6 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_n6 bot_n6 vss 1.5f
XCn7 top_n bot_n7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn7n bot_n7 p1 vinn vinn sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIn7p bot_n7 p1b vinn vinn sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn7n bot_n7 p2 ref_n7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn7p bot_n7 p2b ref_n7 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_bot_n7 bot_n7 vss 1.5f
XMTnn top_n p1e vcm vcm sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ ten unit gates, body at vcm in its own well: 1.6 kohm at ss_cold
XMTnp top_n p1eb vcm vcm sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ carries eight units at mid-rail
Cw_top_n top_n vss 8f    $ estimated top-plate wire to the preamp

.ends flash_array
