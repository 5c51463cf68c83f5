* meldflash 2.5-bit flash sub-ADC
.include flash_clockgen.spice
.include flash_bootstrap.spice
.include flash_channels.spice

.subckt flash vinp vinn vrefp vrefn vcm clk d0 d1 d2 d3 d4 d5 vdd vss

* clock generator
Xclockgen clk p1 p1e p2 p2b strobe vdd vss flash_clockgen

* boosted gate lines: 48 input switches on each of gp and gn, 12 top-plate switches on gt
Xboot_p p1 vinp gp vdd vss flash_bootstrap
Xboot_n p1 vinn gn vdd vss flash_bootstrap
Xboot_t p1e vcm gt vdd vss flash_bootstrap

* six channels, d0 at -375 mV to d5 at +375 mV
Xm375 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d0 vdd vss flash_channel_m375
Xm225 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d1 vdd vss flash_channel_m225
Xm75 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d2 vdd vss flash_channel_m75
Xp75 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d3 vdd vss flash_channel_p75
Xp225 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d4 vdd vss flash_channel_p225
Xp375 vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d5 vdd vss flash_channel_p375

* estimated wire of the boosted lines across six channels
Cw_gp gp vss 30f
Cw_gn gn vss 30f
Cw_gt gt vss 30f

* estimated wire of the input, reference and vcm buses across six channels
Cw_vinp vinp vss 30f
Cw_vinn vinn vss 30f
Cw_vrefp vrefp vss 30f
Cw_vrefn vrefn vss 30f
Cw_vcm vcm vss 30f
.ends flash
