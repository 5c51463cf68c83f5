# meldflash datasheet

meldflash is the 2.5-bit flash sub-ADC of one stage of a 9-bit, 10 MS/s pipeline converter, in SKY130 at 1.8 V. It compares the differential input vinp − vinn with six thresholds (−375, −225, −75, +75, +225 and +375 mV) and gives the stage code as a thermometer code on d0 to d5. Each of the six dynamic comparators holds its threshold as charge on its own array of eight 20 fF MIM units per side, so no resistor string, bias current or static path from supply to ground is needed. The arrays sample through NMOS switches whose gates are driven by three bootstraps, so the switches conduct alike over the whole input range. The top-level cell is `flash` in `circuits/flash.spice`.

## Block diagram

```
 vinp, vinn ──┬──────────────────────────────────────────────► next stage
              ├─► channel −375 mV ─ comparator ─ d0
              ├─► channel −225 mV ─ comparator ─ d1
              ├─► channel  −75 mV ─ comparator ─ d2      stage code = d0 + ... + d5
              ├─► channel  +75 mV ─ comparator ─ d3
              ├─► channel +225 mV ─ comparator ─ d4
              └─► channel +375 mV ─ comparator ─ d5
 clk ─► clock generator ─┬─► p1  ─► bootstrap on vinp ─► gp ─┐
                         │   p1  ─► bootstrap on vinn ─► gn ─┼─► every comparator
                         │   p1e ─► bootstrap on vcm  ─► gt ─┘
                         └─► p2, p2b, strobe ───────────────────► every comparator
 vrefp, vrefn ─► each channel's reference wiring;  vcm ─► top plates

 comparator:  capacitor array ─ top plates ─► preamp ─► latch ─► SR latch ─ d
```

While clk is high, every array samples the input on its bottom plates against vcm on its top plates. The switches are NMOS devices whose gates sit at their source plus about 0.85 vdd, held there by a bootstrap capacitor on each of the three gate lines gp (vinp), gn (vinn) and gt (vcm). When clk falls, gt falls first, so the top plates of all six channels float at one instant, then gp and gn release the bottom plates, and p2 switches each bottom plate to vrefp or vrefn. The count of units on vrefp sets the channel's threshold. Strobe then fires the preamp and latch, and the SR latch holds d until the next decision.

| Output | Threshold | Units of the positive array on vrefp | Units of the negative array on vrefp |
|---|---|---|---|
| d0 | −375 mV | 1 | 6 |
| d1 | −225 mV | 2 | 5 |
| d2 | −75 mV | 3 | 4 |
| d3 | +75 mV | 4 | 3 |
| d4 | +225 mV | 5 | 2 |
| d5 | +375 mV | 6 | 1 |

## Timing

```
         sampling       |              conversion, 50 ns            | sampling
clk     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________________________/‾‾‾‾‾‾‾‾‾‾‾
gt      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________________/‾‾‾‾‾‾‾‾   vcm + 0.85 vdd
gp, gn  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________________________/‾‾‾‾‾‾‾‾   vin + 0.85 vdd
p2      ____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________
strobe  ___________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
d0..d5  ========= previous code =========X=== new code, held by the SR latch ===
                        |<-- max 8 ns -->|
```

The input is sampled when gt falls, which is the same instant in all six channels, 0.16 to 0.40 ns after clk falls. d is valid at most 8 ns after clk falls (6.93 ns at the slowest corner) and stays valid until the next conversion's decision, so you can register d on the rising clk edge. When clk rises, strobe and p2 fall, and the three lines rise after them. Holding clk high is the idle state, in which every comparator is in reset, the lines stay boosted and only leakage flows. After a long idle the first conversion is good: a conversion after 100 µs with clk high gives the new code at every corner. After power-up, the first conversion charges the bootstrap capacitors and must be discarded.

The internal edges were checked on the clock generator, the bootstraps and the comparator core as schematics with their estimated wire loads, at five corners that cross the specification's process, supply and temperature ranges (`signoff/blocks.toml`, clean-clone CI run of 0be6277):

| Interval | Requirement | Worst | Where |
|---|---|---|---|
| clk falling to gt falling | at most 0.5 ns | 0.445 ns | ss_hot |
| gt falling to gp and gn falling | at least 0.15 ns | 0.267 ns | ff_cold_slowrc |
| gp and gn off to p2 rising | at least 0.2 ns | 0.230 ns | ff_cold_slowrc |
| p2 falling to the lines rising | at least 0.2 ns | 0.792 ns | ff_cold_slowrc |
| clk falling to strobe rising | at most 4.5 ns | 3.90 ns | ss_hot |
| strobe rising to q, 0.8 mV at the core | at most 2.5 ns | 1.84 ns | ss_hot |
| Top plates settled to 0.5 mV before strobe | at least 0 ns | 0.107 ns | ff_cold_slowrc |
| Lead of a line over its source while on | at least 0.75 vdd | 0.857 vdd | ff_hot_lowv |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| in the bootstraps and on their lines | at most 1.98 V | 1.970 V | ff_cold_slowrc |

## Pins

| Pin | Direction | Voltage range | Description |
|---|---|---|---|
| vinp, vinn | in | 0.6 to 1.2 V each | differential input, 0.9 V common mode, ±600 mV differential full scale |
| vrefp | in | 1.2 V | upper reference |
| vrefn | in | 0.6 V | lower reference |
| vcm | in | 0.9 V | top-plate common mode |
| clk | in | 0 to vdd | master clock, 10 MHz, high while sampling |
| d0 to d5 | out | 0 to vdd | thermometer outputs, d(k) high when vinp − vinn is above threshold k |
| vdd | supply | 1.71 to 1.89 V | supply |
| vss | supply | 0 V | ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | −20 | 27 | 85 | C |
| Conversion rate | | 10 | | MS/s |
| Clock duty cycle, high while sampling | | 50 | | % |
| Differential input vinp − vinn | −600 | | +600 | mV |
| Input common mode | | 0.9 | | V |
| vrefp, vrefn, vcm | | 1.2, 0.6, 0.9 | | V |
| Source impedance of vrefp, vrefn and vcm | | | 50 | Ω |

The figures below were simulated with each input pin driven from 200 Ω and loaded with 1 pF (the next stage), clk driven through 50 Ω with 100 ps edges, vrefp, vrefn and vcm each driven through the source impedance in the table, and 50 fF on each d. The circuit was powered up from a supply ramp with the inputs and references ramped alongside, and each run converted once before anything was measured. The reference source impedance in the table is a limit, not only the simulated condition. The bottom plates settle to vrefp and vrefn between p2 and strobe, so a weaker reference driver moves the outer thresholds toward zero and can put them outside the 20 mV limit, even when it supplies the reference charge below.

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.71 V, −20 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low).

## Characteristics

Every figure in this section comes from the clean-clone CI run of 0be6277 (`signoff run signoff/flash.toml`, called "CI 0be6277" below). "Extracted" means the whole circuit with the extracted +375 mV comparator standing in all six channels, each with its own reference wiring, and the clock generator and the three bootstraps as schematics with estimated wire loads. "Schematic" means a block's hand-written netlist with its wire loads. Min and max are the least and greatest figure over tt, ss_cold and ff_hot, and Typ is the figure at tt, unless the condition names one corner.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Threshold error, worst of six | 0.5 mV ramp steps, mean of upward and downward crossings | 0.719 | 1.344 | 1.656 | mV | at most 20 | extracted, ramp, CI 0be6277 |
| Hysteresis, worst of six | resolved to the 0.5 mV ramp step | 0 | 0 | 0 | mV | | extracted, ramp, CI 0be6277 |
| Code steps against the ramp | | 0 | 0 | 0 | | 0 | extracted, ramp, CI 0be6277 |
| Wrong codes on a sine | 4.84375 MHz, 590 mV peak, among 52 judged conversions | 0 | 0 | 0 | | 0 | extracted, sine, CI 0be6277 |
| Threshold sigma | tt only, 30 mismatch samples, best and worst channel | 3.03 | | 4.38 | mV | at most 6 | extracted, sigma, CI 0be6277 |
| Decision time, clk falling to valid d | 1 mV beyond the threshold, worst channel | 4.71 | 5.53 | 6.86 | ns | at most 8 | extracted, delay, CI 0be6277 |
| Decision time at ss, 1.71 V, 85 C | as above | | | 6.93 | ns | at most 8 | extracted, delay, CI 0be6277 |
| Input-referred noise with kT/C | tt, at 27 C and at 85 C, a .noise estimate | | 0.867 | 0.923 | mV rms | at most 1.5 | extracted array in track and schematic preamp, noise, CI 0be6277 |
| Supply power | 10 MS/s, the sine above, trapezoid rule over 64 conversions | 78.5 | 89.6 | 106.5 | µW | at most 150 at tt | extracted, sine, CI 0be6277 |
| Charge from vrefp per conversion | the sine above | 0.446 | 0.474 | 0.506 | pC | | extracted, sine, CI 0be6277 |
| Charge into vrefn per conversion | the sine above | 0.223 | 0.273 | 0.326 | pC | | extracted, sine, CI 0be6277 |
| Charge from an input pin per conversion, mean | the sine above, either pin | 0.378 | 0.428 | 0.486 | pC | | extracted, sine, CI 0be6277 |
| Charge from an input pin per conversion, peak | the sine above, either pin | 0.735 | 0.805 | 0.902 | pC | | extracted, sine, CI 0be6277 |
| Idle supply current | clk held high, mean over the last 1 µs of 2 µs | 0.0067 | 0.021 | 0.214 | µA | at most 2 | extracted, idle, CI 0be6277 |
| Codes after 100 µs of idle | +500 mV before, −500 mV after, two conversions | 0 | 0 | 0 | wrong | | extracted, resume, CI 0be6277 |
| Reference and input-pin current while converting, largest | ±600 mV, settled conversion phase | 0.113 | 0.113 | 0.145 | µA | under 0.5 | extracted, delay, CI 0be6277 |
| Lag of the sampled charge behind the pin | ss_cold only, mid-rail, in track | | | 0.141 | ns | under 0.3 | schematic array, array, CI 0be6277 |

The supply power limit applies at tt, and the figure at ff_hot (106.5 µW) is above the 87 µW design target but well under the limit. At 10 MS/s the reference charge is a mean current of 4.7 µA from vrefp and 2.7 µA into vrefn at tt, and the input charge is 4.3 µA from each pin, against a design target of 0.3 pC (3 µA) that is missed. About half of the input charge is each bootstrap charging its gate line from its own source at the start of sampling (an estimate from the line's capacitance). The noise estimate includes the sampled kT/C and the preamp integrated over its integration time, and leaves out the latch's noise and the reference switches' noise at strobe.

Thresholds from the ramp, each the mean of the upward and downward crossings (extracted, CI 0be6277):

| Output | tt | ss_cold | ff_hot |
|---|---|---|---|
| d0 (−375 mV) | −373.66 mV | −373.34 mV | −374.28 mV |
| d1 (−225 mV) | −224.59 mV | −224.28 mV | −224.91 mV |
| d2 (−75 mV) | −74.91 mV | −75.09 mV | −75.41 mV |
| d3 (+75 mV) | +74.47 mV | +74.47 mV | +74.47 mV |
| d4 (+225 mV) | +223.97 mV | +223.66 mV | +224.28 mV |
| d5 (+375 mV) | +373.66 mV | +373.34 mV | +374.28 mV |

Threshold sigma of each channel at tt over 30 mismatch samples (extracted, CI 0be6277): 3.26 mV (d0), 3.14 mV (d1), 3.36 mV (d2), 4.38 mV (d3), 3.03 mV (d4) and 3.17 mV (d5).

### Stretch goals

| Row | Stretch limit | Result |
|---|---|---|
| noise_stretch | at most 0.8 mV | missed: 0.923 mV at 85 C and 0.867 mV at 27 C (extracted array and schematic preamp, CI 0be6277) |
| power_stretch | at most 75 µW | missed: 89.6 µW at tt (extracted, CI 0be6277) |

### Model and logic

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Model threshold against the whole circuit, worst of six | model by code density of 2^20 samples, whole circuit by five halvings of ±6 mV | 0.183 | 0.191 | 0.547 | mV | at most 5 | model against extracted, model, CI 0be6277 |
| Model threshold against the ideal, worst of six | as above | 0.776 | 1.133 | 1.461 | mV | at most 20 at tt | model, model, CI 0be6277 |
| Model noise sigma per channel | .noise of the sampling network and the preamp | 0.75 | 0.75 | 0.96 | mV | | extracted channels and schematic preamp, model, CI 0be6277 |
| Model t0 | fit of decisions at 1 mV and 10 mV | 4.32 | 5.03 | 6.22 | ns | | extracted, model, CI 0be6277 |
| Model tau | as above | 0.043 | 0.057 | 0.084 | ns | | extracted, model, CI 0be6277 |
| Encoder testbench failures | 64 inputs, 42 single bubbles, 1024 model codes | | 0 | | | 0 | RTL and model in Icarus, encoder, CI 0be6277 |
| Unknown code bits after reset | | | 0 | | | 0 | RTL in Icarus, encoder, CI 0be6277 |
| Encoder route violations | sky130hd | | 0 | | | 0 | OpenROAD flow, encoder_flow, CI 0be6277 |
| Encoder worst setup slack | 10 MHz, slow and fast Liberty, 5 % derate | | 36.725 | | ns | at least 0 | OpenROAD flow, encoder_flow, CI 0be6277 |
| Encoder worst hold slack | as above, 0.2 ns hold margin in the flow | | 0.376 | | ns | at least 0 | OpenROAD flow, encoder_flow, CI 0be6277 |

For the model rows, Min and Max are over the three corners and Typ is tt. The model's noise sigma is lower than the noise row's estimate because the model bench's clock generator drives six comparators, as in the whole circuit, and its strobe rises more slowly, which lengthens the preamp's integration (1.09 ns against 0.83 ns at tt). The encoder and flow rows are at no process corner. The flow times its slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) libraries in one run.

## Real-number model

`model/flash_model.sv` models the sub-ADC for system simulation in Icarus Verilog (`iverilog -g2012`). It has the ports `vin` (a `real`, vinp − vinn in volts), `clk` and `d[5:0]`, and reads its parameters from the file named by `+parameters=FILE`. On every falling clk edge, channel k decides

    d[k] = 1 when vin − V(k) − offset(k) + n(k) > 0

where V(k) is the ideal threshold and n(k) is a Gaussian draw of sigma(k) from the seed given by the parameter `SEED`. The new value of d[k] appears

    t0(k) + tau(k) · ln(1 V / |vin − V(k) − offset(k) + n(k)|)

after the edge, and d[k] holds its previous value until then. The parameter file holds one line per channel, d0 first, with offset (V), sigma (V), t0 (ns) and tau (ns). Lines that start with no number, such as `#` comments, are skipped, and a file with other than six data lines stops the simulation.

The model bench (`benches/model.py`) writes this file at each corner from runs of the extracted comparator on the six-channel fixture: the offset from an eight-step threshold search, sigma from .noise of the sampling network and of the preamp (as the noise bench does), and t0 and tau from decisions at 1 mV and 10 mV beyond the threshold. It then runs a 2^20-sample sine record through the model, takes the model's thresholds by code density, and compares them with the whole circuit's own thresholds, which it finds by a five-step search of each channel through the shared input.

## Encoder

`rtl/flash_encoder.sv` turns d0 to d5 into the stage code. It counts the ones of its input, so one bubble in the thermometer moves the code by at most one, and registers the count on the rising clk edge, 50 ns after sampling ends and about 40 ns after d is valid at the slowest corner. rst_n is an asynchronous, active-low reset that clears the code to 0.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | master clock, the same as the sub-ADC's |
| rst_n | in | 1 | asynchronous reset, active low |
| therm | in | 6 | d0 to d5 |
| code | out | 3 | stage code, 0 to 6 |

In the whole-circuit sine bench the encoder runs in ngspice's d_cosim on the SR latch outputs, with the bridges' thresholds at 10 % and 90 % of the supply, so a d level between them reaches the register as unknown and counts as a wrong code. The flow script `flow/run.sh` places and routes it on sky130hd, with the timing constraints in `flow/constraint.sdc`.

## Plots

The plots are drawn by `doc/plots.py` (`make datasheet`) from the run folders that `signoff run signoff/flash.toml` leaves under `build/signoff/flash/spec`.

![Threshold transfer](transfer.png)

Each channel's d against the differential input over the ramp's fine windows, at the three corners (extracted, ramp). The upward sweeps are drawn solid and the downward sweeps dashed. (CI 0be6277)

![Sine codes](sine_codes.png)

The stage code of each of the 64 conversions of the sine at tt, against time, with the input and its value when gt falls (extracted, sine, clean-clone CI run of 0be6277). Each code is drawn midway between its two thresholds.

![Decision time against overdrive](decision_time.png)

Decision time against overdrive at each corner, from the model bench. The circles are its transistor runs on six channels with the extracted comparator, filled above the threshold and open below, and the lines are the model's t0 + τ·ln(1 V / overdrive) (CI 0be6277). The rising decisions are 0.15 to 0.25 ns slower than the falling ones, and the model takes their mean.

![Threshold sigma](sigma_histogram.png)

Threshold offsets of the 30 mismatch samples of each channel at tt, with a normal curve of the same sigma (extracted, sigma, clean-clone CI run of 0be6277).

![Model code density](code_density.png)

Code density of the model's 2^20-sample sine record at each corner, with the counts that the ideal thresholds give (model bench, CI 0be6277).

## Layout

![flash_comparator layout](flash_comparator.png)

The +375 mV comparator is drawn (58.7 × 50.75 µm), and its extraction stands in all six channels. Its 16 units form a 4 × 4 common-centroid block inside a ring of dummy units tied to vss, with the switch rows on the substrate above and below it. `signoff run signoff/comparator.toml` found it DRC clean (KLayout deck and Magic full rules) and LVS matched, with 334 fF of extracted wiring, and the drawn +375 mV channel's threshold within 1.72 mV of ideal at every corner, in the clean-clone CI run of 0be6277. The clock generator and the bootstraps are not drawn yet. The plot is drawn by `make layout-plot`.
