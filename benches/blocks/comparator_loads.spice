* meldflash comparator wire loads

* load the wires of the array and the preamp, which the schematics leave out, with the
* extracted capacitance of the drawn comparator less each unit's own plate-to-plate fringe
.subckt flash_comparator_wires bot_p0 bot_p1 bot_p2 bot_p3 bot_p4 bot_p5 bot_p6 bot_p7
+ bot_n0 bot_n1 bot_n2 bot_n3 bot_n4 bot_n5 bot_n6 bot_n7 top_p top_n fp fn vss

* bottom plates to the substrate
Cbot_p0 bot_p0 vss 7f
Cbot_p1 bot_p1 vss 7f
Cbot_p2 bot_p2 vss 7f
Cbot_p3 bot_p3 vss 7f
Cbot_p4 bot_p4 vss 7f
Cbot_p5 bot_p5 vss 7f
Cbot_p6 bot_p6 vss 7f
Cbot_p7 bot_p7 vss 7f
Cbot_n0 bot_n0 vss 7f
Cbot_n1 bot_n1 vss 7f
Cbot_n2 bot_n2 vss 7f
Cbot_n3 bot_n3 vss 7f
Cbot_n4 bot_n4 vss 7f
Cbot_n5 bot_n5 vss 7f
Cbot_n6 bot_n6 vss 7f
Cbot_n7 bot_n7 vss 7f

* top plates to the preamp
Ctop_p top_p vss 25f
Ctop_n top_n vss 25f

* preamp outputs to the latch
Cfp fp vss 11f
Cfn fn vss 11f
.ends flash_comparator_wires
