* meldflash channel wrappers
.include flash_comparator.spice

* A channel's threshold is (kp - kn)/8 of vrefp - vrefn, with kp units of the positive
* array and kn of the negative array on vrefp and the rest on vrefn. kp + kn = 7 in every
* channel, so the top plates of all six sit at one common mode.

* -375 mV: kp = 1, kn = 6
.subckt flash_channel_m375 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d vdd vss
Xcomparator vinp vinn vcm vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ vrefp vrefp vrefp vrefp vrefp vrefp vrefn vrefn
+ gp gn gt p2 p2b strobe d vdd vss flash_comparator
.ends flash_channel_m375

* -225 mV: kp = 2, kn = 5
.subckt flash_channel_m225 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d vdd vss
Xcomparator vinp vinn vcm vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn
+ vrefp vrefp vrefp vrefp vrefp vrefn vrefn vrefn
+ gp gn gt p2 p2b strobe d vdd vss flash_comparator
.ends flash_channel_m225

* -75 mV: kp = 3, kn = 4
.subckt flash_channel_m75 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d vdd vss
Xcomparator vinp vinn vcm vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn
+ vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn
+ gp gn gt p2 p2b strobe d vdd vss flash_comparator
.ends flash_channel_m75

* +75 mV: kp = 4, kn = 3
.subckt flash_channel_p75 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d vdd vss
Xcomparator vinp vinn vcm vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn
+ vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn
+ gp gn gt p2 p2b strobe d vdd vss flash_comparator
.ends flash_channel_p75

* +225 mV: kp = 5, kn = 2
.subckt flash_channel_p225 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d vdd vss
Xcomparator vinp vinn vcm vrefp vrefp vrefp vrefp vrefp vrefn vrefn vrefn
+ vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn
+ gp gn gt p2 p2b strobe d vdd vss flash_comparator
.ends flash_channel_p225

* +375 mV: kp = 6, kn = 1
.subckt flash_channel_p375 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d vdd vss
Xcomparator vinp vinn vcm vrefp vrefp vrefp vrefp vrefp vrefp vrefn vrefn
+ vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ gp gn gt p2 p2b strobe d vdd vss flash_comparator
.ends flash_channel_p375
