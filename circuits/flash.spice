* meldflash 2.5-bit flash sub-ADC
.include flash_clockgen.spice
.include flash_channels.spice

.subckt flash vinp vinn vrefp vrefn vcm clk d0 d1 d2 d3 d4 d5 vdd vss

* clock generator
Xclockgen clk p1 p1b p1e p1eb p2 p2b strobe vdd vss flash_clockgen

* six channels, d0 at -375 mV to d5 at +375 mV
Xm375 vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b strobe d0 vdd vss flash_channel_m375
Xm225 vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b strobe d1 vdd vss flash_channel_m225
Xm75 vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b strobe d2 vdd vss flash_channel_m75
Xp75 vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b strobe d3 vdd vss flash_channel_p75
Xp225 vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b strobe d4 vdd vss flash_channel_p225
Xp375 vinp vinn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b strobe d5 vdd vss flash_channel_p375

* estimated wire of the input, reference and vcm buses across six channels
Cw_vinp vinp vss 30f
Cw_vinn vinn vss 30f
Cw_vrefp vrefp vss 30f
Cw_vrefn vrefn vss 30f
Cw_vcm vcm vss 30f
.ends flash
