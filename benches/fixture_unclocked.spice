* meldflash whole-circuit fixture without its clock

.include solver.spice

* supply, references and vcm ramp up together from 0 V
Vdd vdd 0 pwl(0 0 100n {vdd})
Vrefp vrefp_source 0 pwl(0 0 100n 1.2)
Rrefp vrefp_source vrefp 50
Vrefn vrefn_source 0 pwl(0 0 100n 0.6)
Rrefn vrefn_source vrefn 50
Vcm vcm_source 0 pwl(0 0 100n 0.9)
Rcm vcm_source vcm 50

* input pins: 200 ohm sources and the next stage's 1 pF
* Every bench ramps its input sources with the supply, because an input held above
* a supply still at 0 V forward-biases the input switches' wells.
Rinp vinp_source vinp 200
Rinn vinn_source vinn 200
Cinp vinp 0 1p
Cinn vinn 0 1p

* sub-ADC, with meters on its input pins, and the switch drivers of the next stage
Vinp_meter vinp vinp_flash 0
Vinn_meter vinn vinn_flash 0
Xflash vinp_flash vinn_flash vrefp vrefn vcm clk d0 d1 d2 d3 d4 d5 vdd 0 flash
Cd0 d0 0 50f
Cd1 d1 0 50f
Cd2 d2 0 50f
Cd3 d3 0 50f
Cd4 d4 0 50f
Cd5 d5 0 50f
