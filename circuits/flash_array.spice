* meldflash threshold-sampling array

.subckt flash_array vinp vinn vcm ref_p0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_n0 ref_n1 ref_n2 ref_n3 ref_n4 ref_n5 ref_n6 ref_n7 gp gn gt p2 p2b top_p top_n vdd vss

* positive side, vinp
XCp0 top_p bot_p0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ 20 fF unit: kT/C 0.3 mV with eight per side
XMIp0 bot_p0 gp vinp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78    $ bootstrapped, body at vss: about 2.5 kOhm at any input, 80 ps of the lag at ss_cold; narrower than 1 um to lighten gp and gn
XMRp0n bot_p0 p2 ref_p0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78    $ vrefn through the NMOS: at 0.42 um the top plates settled 0.8 ns after strobe at fs_lowv, -20 C
XMRp0p bot_p0 p2b ref_p0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ vrefp through the PMOS alone: 1.5/0.15 um settles 0.1 ns before strobe at ff_cold_slowrc, with a fifth of the first release's 5/0.2 um gate
XCp1 top_p bot_p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp1 bot_p1 gp vinp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp1n bot_p1 p2 ref_p1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp1p bot_p1 p2b ref_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCp2 top_p bot_p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp2 bot_p2 gp vinp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp2n bot_p2 p2 ref_p2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp2p bot_p2 p2b ref_p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCp3 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp3 bot_p3 gp vinp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp3n bot_p3 p2 ref_p3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp3p bot_p3 p2b ref_p3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCp4 top_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp4 bot_p4 gp vinp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp4n bot_p4 p2 ref_p4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp4p bot_p4 p2b ref_p4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCp5 top_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp5 bot_p5 gp vinp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp5n bot_p5 p2 ref_p5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp5p bot_p5 p2b ref_p5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCp6 top_p bot_p6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp6 bot_p6 gp vinp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp6n bot_p6 p2 ref_p6 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp6p bot_p6 p2b ref_p6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCp7 top_p bot_p7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp7 bot_p7 gp vinp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp7n bot_p7 p2 ref_p7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRp7p bot_p7 p2b ref_p7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* negative side, vinn
XCn0 top_n bot_n0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ 20 fF unit: kT/C 0.3 mV with eight per side
XMIn0 bot_n0 gn vinn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78    $ bootstrapped, body at vss: about 2.5 kOhm at any input, 80 ps of the lag at ss_cold; narrower than 1 um to lighten gp and gn
XMRn0n bot_n0 p2 ref_n0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78    $ vrefn through the NMOS: at 0.42 um the top plates settled 0.8 ns after strobe at fs_lowv, -20 C
XMRn0p bot_n0 p2b ref_n0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ vrefp through the PMOS alone: 1.5/0.15 um settles 0.1 ns before strobe at ff_cold_slowrc, with a fifth of the first release's 5/0.2 um gate
XCn1 top_n bot_n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn1 bot_n1 gn vinn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn1n bot_n1 p2 ref_n1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn1p bot_n1 p2b ref_n1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCn2 top_n bot_n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn2 bot_n2 gn vinn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn2n bot_n2 p2 ref_n2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn2p bot_n2 p2b ref_n2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCn3 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn3 bot_n3 gn vinn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn3n bot_n3 p2 ref_n3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn3p bot_n3 p2b ref_n3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCn4 top_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn4 bot_n4 gn vinn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn4n bot_n4 p2 ref_n4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn4p bot_n4 p2b ref_n4 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCn5 top_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn5 bot_n5 gn vinn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn5n bot_n5 p2 ref_n5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn5p bot_n5 p2b ref_n5 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCn6 top_n bot_n6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn6 bot_n6 gn vinn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn6n bot_n6 p2 ref_n6 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn6p bot_n6 p2b ref_n6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCn7 top_n bot_n7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn7 bot_n7 gn vinn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn7n bot_n7 p2 ref_n7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRn7p bot_n7 p2b ref_n7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* top plates to vcm while sampling
XMTp top_p gt vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ bootstrapped on vcm: about 550 Ohm on eight units and the top plate's parasitics, 0.19 ns of lag at ss_hot with the input switches
XMTn top_n gt vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends flash_array
