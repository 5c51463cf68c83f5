* meldflash comparator
.include flash_array.spice
.include flash_preamp.spice
.include flash_latch.spice
.include flash_srlatch.spice

.subckt flash_comparator vinp vinn vcm ref_p0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_n0 ref_n1 ref_n2 ref_n3 ref_n4 ref_n5 ref_n6 ref_n7 gp gn gt p2 p2b strobe d vdd vss

* threshold sampling
Xarray vinp vinn vcm ref_p0 ref_p1 ref_p2 ref_p3 ref_p4 ref_p5 ref_p6 ref_p7 ref_n0 ref_n1 ref_n2 ref_n3 ref_n4 ref_n5 ref_n6 ref_n7 gp gn gt p2 p2b top_p top_n vdd vss flash_array

* top_n is above top_p exactly when vinp - vinn is above the threshold, so it drives inp
Xpreamp top_n top_p strobe fp fn vdd vss flash_preamp

* local strobe inverter
* The long NMOS lets strobe_b fall over about 0.5 ns, so the latch tail turns on only as
* fp and fn near the reset devices' threshold, and about 70 % less current flows through
* the reset devices at tt. Keep l under 2. At l=2 the latch PMOS offset reaches the input
* almost undivided at sf_lowv and 85 C, where l=1.2 divides it by five, and from l=2.25
* the core decides wrongly there.
XMSn strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSp strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ l=0.2 against leakage at ff_hot

* regeneration and output
Xlatch fp fn strobe_b outp outn vdd vss flash_latch
Xsr outp outn d vdd vss flash_srlatch
.ends flash_comparator
