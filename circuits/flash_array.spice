* meldflash threshold-sampling array

.subckt flash_array vinp vinn vcm ref_p0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_n0 ref_n1 ref_n2 ref_n3 ref_n4 ref_n5 ref_n6 ref_n7 p1 p1b p1e p1eb p2 p2b top_p top_n vdd vss

* positive side, vinp
XCp0 top_p bot_p0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ 20 fF unit: kT/C 0.3 mV with eight per side
XMIp0n bot_p0 p1 vinp pwell_p sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ input switch in an isolated p-well that follows the input while sampling: 3 um holds the lag under 0.3 ns at ss_cold
XMIp0p bot_p0 p1b vinp nwell_p sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ n-well follows the input while sampling and sits at vdd while converting, which keeps an l=0.15 switch's leakage low
XMRp0n bot_p0 p2 ref_p0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ reference switch: vrefn through the NMOS
XMRp0p bot_p0 p2b ref_p0 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ vrefp through the PMOS alone, whose body effect at 1.2 V makes it the slowest path: 5 um settles before strobe at sf, -20 C
XCp1 top_p bot_p1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp1n bot_p1 p1 vinp pwell_p sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIp1p bot_p1 p1b vinp nwell_p sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp1n bot_p1 p2 ref_p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp1p bot_p1 p2b ref_p1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCp2 top_p bot_p2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp2n bot_p2 p1 vinp pwell_p sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIp2p bot_p2 p1b vinp nwell_p sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp2n bot_p2 p2 ref_p2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp2p bot_p2 p2b ref_p2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCp3 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp3n bot_p3 p1 vinp pwell_p sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIp3p bot_p3 p1b vinp nwell_p sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp3n bot_p3 p2 ref_p3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp3p bot_p3 p2b ref_p3 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCp4 top_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp4n bot_p4 p1 vinp pwell_p sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIp4p bot_p4 p1b vinp nwell_p sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp4n bot_p4 p2 ref_p4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp4p bot_p4 p2b ref_p4 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCp5 top_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp5n bot_p5 p1 vinp pwell_p sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIp5p bot_p5 p1b vinp nwell_p sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp5n bot_p5 p2 ref_p5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp5p bot_p5 p2b ref_p5 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCp6 top_p bot_p6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp6n bot_p6 p1 vinp pwell_p sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIp6p bot_p6 p1b vinp nwell_p sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp6n bot_p6 p2 ref_p6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp6p bot_p6 p2b ref_p6 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCp7 top_p bot_p7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIp7n bot_p7 p1 vinp pwell_p sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIp7p bot_p7 p1b vinp nwell_p sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRp7n bot_p7 p2 ref_p7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRp7p bot_p7 p2b ref_p7 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vinp wells: on the input while sampling, on their rails while converting
XMWpn pwell_p p1 vinp pwell_p sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWpp nwell_p p1b vinp nwell_p sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVpn pwell_p p1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ rail switch in the substrate: reaches vss within the p1 to p2 gap
XMVpp nwell_p p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* negative side, vinn
XCn0 top_n bot_n0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3    $ 20 fF unit: kT/C 0.3 mV with eight per side
XMIn0n bot_n0 p1 vinn pwell_n sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ input switch in an isolated p-well that follows the input while sampling: 3 um holds the lag under 0.3 ns at ss_cold
XMIn0p bot_n0 p1b vinn nwell_n sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ n-well follows the input while sampling and sits at vdd while converting, which keeps an l=0.15 switch's leakage low
XMRn0n bot_n0 p2 ref_n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ reference switch: vrefn through the NMOS
XMRn0p bot_n0 p2b ref_n0 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ vrefp through the PMOS alone, whose body effect at 1.2 V makes it the slowest path: 5 um settles before strobe at sf, -20 C
XCn1 top_n bot_n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn1n bot_n1 p1 vinn pwell_n sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIn1p bot_n1 p1b vinn nwell_n sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn1n bot_n1 p2 ref_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn1p bot_n1 p2b ref_n1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCn2 top_n bot_n2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn2n bot_n2 p1 vinn pwell_n sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIn2p bot_n2 p1b vinn nwell_n sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn2n bot_n2 p2 ref_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn2p bot_n2 p2b ref_n2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCn3 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn3n bot_n3 p1 vinn pwell_n sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIn3p bot_n3 p1b vinn nwell_n sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn3n bot_n3 p2 ref_n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn3p bot_n3 p2b ref_n3 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCn4 top_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn4n bot_n4 p1 vinn pwell_n sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIn4p bot_n4 p1b vinn nwell_n sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn4n bot_n4 p2 ref_n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn4p bot_n4 p2b ref_n4 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCn5 top_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn5n bot_n5 p1 vinn pwell_n sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIn5p bot_n5 p1b vinn nwell_n sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn5n bot_n5 p2 ref_n5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn5p bot_n5 p2b ref_n5 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCn6 top_n bot_n6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn6n bot_n6 p1 vinn pwell_n sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIn6p bot_n6 p1b vinn nwell_n sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn6n bot_n6 p2 ref_n6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn6p bot_n6 p2b ref_n6 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCn7 top_n bot_n7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMIn7n bot_n7 p1 vinn pwell_n sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIn7p bot_n7 p1b vinn nwell_n sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRn7n bot_n7 p2 ref_n7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRn7p bot_n7 p2b ref_n7 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vinn wells: on the input while sampling, on their rails while converting
XMWnn pwell_n p1 vinn pwell_n sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWnp nwell_n p1b vinn nwell_n sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVnn pwell_n p1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVnp nwell_n p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plates to vcm while sampling
XMTpn top_p p1e vcm pwell_top sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ carries eight units at mid-rail, its well at vcm while sampling
XMTpp top_p p1eb vcm nwell_top sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58    $ l=0.15: less p1eb drive than 24/0.2 for the same resistance
XMTnn top_n p1e vcm pwell_top sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMTnp top_n p1eb vcm nwell_top sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* top-switch wells: on vcm while sampling, on their rails while converting
XMWtn pwell_top p1e vcm pwell_top sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWtp nwell_top p1eb vcm nwell_top sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVtn pwell_top p1eb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVtp nwell_top p1e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends flash_array
