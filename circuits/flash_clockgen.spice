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

.subckt flash_clockgen clk p1 p1b p1e p1eb p2 p2b strobe vdd vss

* p1e: two stages from the pad, so the top plates float 0.3 ns after clk falls
Xnand1e clk p2gone p1e_intb vdd vss flash_clockgen_nand wn=2 wp=4
Xdrv1e p1e_intb p1e vdd vss flash_clockgen_inv wn=4 wp=8           $ top-switch and well-switch gates and wire, 310 fF
Xdrv1eb_a p1e_intb p1eb_x vdd vss flash_clockgen_inv wn=1.5 wp=3
Xdrv1eb_b p1eb_x p1eb vdd vss flash_clockgen_inv wn=6 wp=12        $ top-switch and well-switch gates and wire, 720 fF

* p1: a delayed copy of p1e, so the bottom plates let go after the top plates float
Xdly1_a clk clk_d1 vdd vss flash_clockgen_inv lengthn=0.7 lengthp=0.7   $ long l sets the p1e to p1 gap
Xdly1_b clk_d1 clk_d vdd vss flash_clockgen_inv lengthn=0.7 lengthp=0.7
Xnand1 clk_d p2gone p1_intb vdd vss flash_clockgen_nand wn=1.5 wp=3
Xdrv1 p1_intb p1 vdd vss flash_clockgen_inv wn=4.5 wp=9            $ input-switch and well-switch gates and wire, 440 fF
Xdrv1b_a p1_intb p1b_x vdd vss flash_clockgen_inv wn=1.5 wp=3
Xdrv1b_b p1b_x p1b vdd vss flash_clockgen_inv wn=7.5 wp=15         $ input-switch and well-switch gates and wire, 980 fF

* non-overlap feedback from the later line of each pair
Xfb1 p1b p1fb vdd vss flash_clockgen_inv
Xfb2_a p2 p2fb_x vdd vss flash_clockgen_inv
Xfb2_b p2fb_x p2fb_y vdd vss flash_clockgen_inv
Xfb2_c p2fb_y p2gone vdd vss flash_clockgen_inv

* p2: rises after p1b is seen high, falls after strobe on the rising clk
Xinclk clk clkb vdd vss flash_clockgen_inv wn=0.84 wp=1.68
Xbufclk clkb clkt vdd vss flash_clockgen_inv wn=0.84 wp=1.68
Xdly2_a clkt clkt_d1 vdd vss flash_clockgen_inv
Xdly2_b clkt_d1 clkt_d vdd vss flash_clockgen_inv
Xnor2 clkt_d p1fb p2_int vdd vss flash_clockgen_nor wn=1.5 wp=6
Xdrv2_a p2_int p2_x vdd vss flash_clockgen_inv wn=2 wp=4
Xdrv2_b p2_x p2 vdd vss flash_clockgen_inv wn=5 wp=10              $ 96 reference-switch NMOS gates and wire, 200 fF
Xdrv2b p2_int p2b vdd vss flash_clockgen_inv wn=8 wp=16           $ 96 reference-switch PMOS gates and wire, 1.1 pF

* strobe delay, about 1.8 ns after p2 for the references and top plates to settle
Xdlys_a p2 ds1 vdd vss flash_clockgen_inv lengthn=0.9 lengthp=0.9   $ l=0.9: strobe follows the top plates settling to 0.5 mV with fast transistors and slow capacitors
Xdlys_b ds1 ds2 vdd vss flash_clockgen_inv lengthn=0.9 lengthp=0.9
Xdlys_c ds2 ds3 vdd vss flash_clockgen_inv lengthn=0.9 lengthp=0.9
Xdlys_d ds3 ds4 vdd vss flash_clockgen_inv lengthn=0.9 lengthp=0.9
Xdlys_e ds4 p2late_b vdd vss flash_clockgen_inv lengthn=0.9 lengthp=0.9

* strobe: falls three stages after clkt rises
Xnors clkt p2late_b strobe_int vdd vss flash_clockgen_nor wn=0.42 wp=1.68
Xdrvs_a strobe_int strobe_x vdd vss flash_clockgen_inv wn=0.84 wp=1.68
Xdrvs_b strobe_x strobe vdd vss flash_clockgen_inv wn=2 wp=4      $ six preamp tails and strobe inverters, 100 fF

* estimated wire of each line across six channels
Cw_p1 p1 vss 25f
Cw_p1b p1b vss 25f
Cw_p1e p1e vss 25f
Cw_p1eb p1eb vss 25f
Cw_p2 p2 vss 25f
Cw_p2b p2b vss 25f
Cw_strobe strobe vss 25f
.ends flash_clockgen
