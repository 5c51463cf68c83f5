* meldflash input-referred noise estimate from .noise
.include ../circuits/flash_clockgen.spice
.include ../circuits/flash_bootstrap.spice
.include ../circuits/flash_channels.spice
.include ../circuits/flash_preamp.spice
.include lines.spice

* The figure is an estimate: ngspice devices are silent in transient, so the sampled
* kT/C noise and the preamp's integrated noise come from .noise runs and are referred
* to the input through the array's attenuation, measured on a conversion. It leaves out
* the latch's noise referred through the preamp's gain and the reference switches'
* noise on the floating top plates at strobe.

* sampling network of the +75 mV channel, held in track
Vsp vinp_source 0 0.9 ac 1
Vsn vinn_source 0 0.9
Rsp vinp_source vinp 200
Rsn vinn_source vinn 200
Cpinp vinp 0 1p
Cpinn vinn 0 1p
Vrefp vrefp_source 0 1.2
Rrefp vrefp_source vrefp 50
Vrefn vrefn_source 0 0.6
Rrefn vrefn_source vrefn 50
Vcm vcm_source 0 0.9
Rcm vcm_source vcm 50
Vdd vdd 0 {vdd}
* boosted lines in track, at their sources plus 0.85 vdd
Egp gp 0 vol='v(vinp) + 0.85 * vdd'
Egn gn 0 vol='v(vinn) + 0.85 * vdd'
Egt gt 0 vol='v(vcm) + 0.85 * vdd'
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vstrobe strobe 0 0
Xtrack vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe dtrack vdd 0 flash_channel_p75
Cdtrack dtrack 0 50f

* the same channel converting 15 mV above its threshold, for the attenuation and T_int
Vcp cvinp_source 0 0.905
Vcn cvinn_source 0 0.815
Rcp cvinp_source cvinp 200
Rcn cvinn_source cvinn 200
Ccp cvinp 0 1p
Ccn cvinn 0 1p
Vclk clk_source 0 pulse({vdd} 0 200n 100p 100p 49.9n 100n 2)
Rclk clk_source clk 50
Xclockgen clk cp1 cp1e cp2 cp2b cstrobe vdd 0 flash_clockgen
Xcline_p cp1 cvinp cgp vdd flash_bench_line others=24
Xcline_n cp1 cvinn cgn vdd flash_bench_line others=24
Xcline_t cp1e vcm cgt vdd flash_bench_line others=30
Xconvert cvinp cvinn vrefp vrefn vcm cgp cgn cgt cp2 cp2b cstrobe dconvert vdd 0 flash_channel_p75
Cdconvert dconvert 0 50f

* preamp alone, strobe at a level that holds fp and fn near mid-supply, with the
* extracted wire of fp and fn in the drawn comparator
Vpin pin 0 0.87 ac 1
Vpinn pinn 0 0.87
Vpstrobe pstrobe 0 0.9
Xpreamp pin pinn pstrobe pfp pfn vdd 0 flash_preamp
Cw_pfp pfp 0 11f
Cw_pfn pfn 0 11f

.control
let top_noise = 0
let alpha = 0
let t_int = 0
let preamp_noise = 0

* kT/C: all noise at the top plates in track, integrated to 100 GHz
noise v(xtrack.xcomparator.top_n, xtrack.xcomparator.top_p) vsp dec 20 1k 100g
setplot noise2
let const.top_noise = onoise_total

* attenuation: top plates just before strobe rises, (kp - kn)/8 * 0.6 - 0.090 = -15 mV at the pins
tran 10n 360n
let half = v(vdd)[0] / 2
let quarter = v(vdd)[0] / 4
meas tran strobe_rise when v(cstrobe)=$&half rise=2
let topdiff = v(xconvert.xcomparator.top_p) - v(xconvert.xcomparator.top_n)
meas tran top_diff find topdiff when v(cstrobe)=$&quarter rise=2
let fcm = (v(xconvert.xcomparator.fp) + v(xconvert.xcomparator.fn)) / 2
meas tran integrated when fcm=$&half fall=2
let const.alpha = -top_diff / 0.015
let const.t_int = integrated - strobe_rise

* preamp bias: strobe where fp sits at mid-supply
dc vpstrobe 0.4 1.6 0.01
let half = v(vdd)[0] / 2
meas dc strobe_bias when v(pfp)=$&half fall=1
alter vpstrobe dc = $&strobe_bias
noise v(pfp, pfn) vpin dec 20 1k 10g
setplot noise3
let white = inoise_spectrum[80]
let at = frequency[80]
echo "white level taken at $&at Hz"
let const.preamp_noise = sqrt(white^2 / (2 * const.t_int))
setplot const

* referred to the input pins
let noise_mv = 1000 * sqrt(top_noise^2 + preamp_noise^2) / alpha
let ktc_mv = 1000 * top_noise / alpha
let preamp_mv = 1000 * preamp_noise / alpha
let t_int_ns = t_int * 1e9
echo "noise: a .noise estimate of sampled kT/C and the preamp; the latch and the reference switches at strobe are left out"
echo "noise_mv = $&noise_mv"
echo "ktc_mv = $&ktc_mv"
echo "preamp_mv = $&preamp_mv"
echo "alpha = $&alpha"
echo "t_int_ns = $&t_int_ns"
.endc
.end
