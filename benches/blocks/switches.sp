* array switch resistance at mid-rail
* Set for ss_cold. Change the .lib section, vdd and .temp for another corner.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.71
.temp -20
Vdd vdd 0 {vdd}

* top-plate switch as drawn: bodies at vcm
Vtop_a top_a 0 0.9
Vtop_b top_b 0 0.901
XMtn top_a vdd top_b top_a sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtp top_a 0 top_b top_a sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* the same switch with its bodies at the rails
Vrail_a rail_a 0 0.9
Vrail_b rail_b 0 0.901
XMrn rail_a vdd rail_b 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrp rail_a 0 rail_b vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input switch as drawn: bodies at the input
Vin_a in_a 0 0.9
Vin_b in_b 0 0.901
XMin in_a vdd in_b in_a sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMip in_a 0 in_b in_a sky130_fd_pr__pfet_01v8 w=3 l=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
op
let r_top = 0.001 / -i(vtop_b)
let r_top_rails = 0.001 / -i(vrail_b)
let r_input = 0.001 / -i(vin_b)
* lag of the sampled charge: eight 20 fF units and 20 fF of parasitics on the top plate
let lag_ns = (r_input * 20f + r_top * 180f) * 1e9
let lag_rails_ns = (r_top_rails * 180f) * 1e9
print r_top r_top_rails r_input lag_ns lag_rails_ns
.endc
.end
