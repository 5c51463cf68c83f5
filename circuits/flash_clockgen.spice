* meldflash clock generator

* inverter
* PMOS at l=0.2 by default, because an l=0.15 PMOS leaks about 44 nA/um at ff_hot.
.subckt flash_clockgen_inv a y vdd vss wn=0.42 wp=0.84 lengthn=0.15 lengthp=0.2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lengthn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends flash_clockgen_inv

* two-input NAND
.subckt flash_clockgen_nand a b y vdd vss wn=0.84 wp=0.84
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends flash_clockgen_nand

* two-input NOR
.subckt flash_clockgen_nor a b y vdd vss wn=0.42 wp=1.68
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.2 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends flash_clockgen_nor

.subckt flash_clockgen clk p1 p1e p2 p2b strobe vdd vss

* p1e: two stages from the pad, so the gt bootstrap lets the top plates float first
Xnand1e clk p2gone p1e_b vdd vss flash_clockgen_nand wn=3 wp=2
Xdrv1e p1e_b p1e vdd vss flash_clockgen_inv wn=3 wp=6              $ one bootstrap input and wire, 40 fF, in about 0.15 ns at ss_hot

* p1: a delayed copy of p1e, so the bottom plates let go after the top plates float
Xdly1_a clk clk_d1 vdd vss flash_clockgen_inv lengthn=0.5 lengthp=0.5     $ long l sets the gt to gp gap
Xdly1_b clk_d1 clk_d vdd vss flash_clockgen_inv lengthn=0.5 lengthp=0.5
Xnand1 clk_d p2gone p1_b vdd vss flash_clockgen_nand wn=1 wp=1
Xdrv1 p1_b p1 vdd vss flash_clockgen_inv wn=1.5 wp=3               $ two bootstrap inputs and wire, about 50 fF

* non-overlap feedback on the logic phases
* p1 is followed through two stages, about the bootstraps' own turn-off, so p2 rises only
* once gp and gn are low. The boosted lines themselves never drive a gate.
Xfb1_a p1 p1fb_x vdd vss flash_clockgen_inv lengthn=0.35 lengthp=0.35
Xfb1_b p1fb_x p1fb vdd vss flash_clockgen_inv lengthn=0.35 lengthp=0.35
Xfb2_a p2 p2fb_x vdd vss flash_clockgen_inv
Xfb2_b p2fb_x p2fb_y vdd vss flash_clockgen_inv
Xfb2_c p2fb_y p2gone vdd vss flash_clockgen_inv

* p2: rises after p1 is seen low, falls after strobe on the rising clk
Xinclk clk clkb vdd vss flash_clockgen_inv wn=0.84 wp=1.68
Xbufclk clkb clkt vdd vss flash_clockgen_inv wn=0.84 wp=1.68
Xdly2_a clkt clkt_d1 vdd vss flash_clockgen_inv
Xdly2_b clkt_d1 clkt_d vdd vss flash_clockgen_inv
Xnor2 clkt_d p1fb p2_int vdd vss flash_clockgen_nor wn=1 wp=4
Xdrv2_a p2_int p2_x vdd vss flash_clockgen_inv wn=1.5 wp=3
Xdrv2_b p2_x p2 vdd vss flash_clockgen_inv wn=5 wp=10              $ 96 reference-switch NMOS gates and wire, about 220 fF
Xdrv2b p2_int p2b vdd vss flash_clockgen_inv wn=4 wp=8             $ 96 reference-switch PMOS gates and wire, about 360 fF

* strobe delay, for the references and top plates to settle
Xdlys_a p2 ds1 vdd vss flash_clockgen_inv lengthn=1.15 lengthp=1.15   $ l=1.15: strobe follows the top plates settling to 0.5 mV with fast transistors and slow capacitors
Xdlys_b ds1 ds2 vdd vss flash_clockgen_inv lengthn=1.15 lengthp=1.15
Xdlys_c ds2 p2late_b vdd vss flash_clockgen_inv lengthn=1.15 lengthp=1.15

* strobe: falls three stages after clkt rises
Xnors clkt p2late_b strobe_int vdd vss flash_clockgen_nor wn=0.42 wp=1.68
Xdrvs_a strobe_int strobe_x vdd vss flash_clockgen_inv wn=0.84 wp=1.68
Xdrvs_b strobe_x strobe vdd vss flash_clockgen_inv wn=2 wp=4      $ six preamp tails and strobe inverters, 100 fF

* estimated wire of each line across six channels
Cw_p1 p1 vss 25f
Cw_p1e p1e vss 25f
Cw_p2 p2 vss 25f
Cw_p2b p2b vss 25f
Cw_strobe strobe vss 25f
.ends flash_clockgen
