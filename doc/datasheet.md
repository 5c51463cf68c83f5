# meldflash datasheet

meldflash is the 2.5-bit flash sub-ADC of one stage of a 9-bit, 10 MS/s pipeline converter, in SKY130 at 1.8 V. It compares the differential input vinp − vinn with six thresholds (−375, −225, −75, +75, +225 and +375 mV) and gives the stage code as a thermometer code on d0 to d5. Each of the six dynamic comparators holds its threshold as charge on its own array of eight 20 fF MIM units per side, so no resistor string, bias current or static path from supply to ground is needed. The top-level cell is `flash` in `circuits/flash.spice`.

## Block diagram

```
 vinp, vinn ──┬──────────────────────────────────────────────► next stage
              ├─► channel −375 mV ─ comparator ─ d0
              ├─► channel −225 mV ─ comparator ─ d1
              ├─► channel  −75 mV ─ comparator ─ d2      stage code = d0 + ... + d5
              ├─► channel  +75 mV ─ comparator ─ d3
              ├─► channel +225 mV ─ comparator ─ d4
              └─► channel +375 mV ─ comparator ─ d5
 clk ─► clock generator ─► p1, p1e, p2, their complements, strobe ─► every comparator
 vrefp, vrefn ─► each channel's reference wiring;  vcm ─► top plates

 comparator:  capacitor array ─ top plates ─► preamp ─► latch ─► SR latch ─ d
```

While clk is high, every array samples the input on its bottom plates against vcm on its top plates. When clk falls, the top plates are released first (p1e), then the bottom plates (p1), and p2 switches each bottom plate to vrefp or vrefn. The count of units on vrefp sets the channel's threshold. Strobe then fires the preamp and latch, and the SR latch holds d until the next decision.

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
p1e     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________________________/‾‾‾‾‾‾‾‾‾
p1      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________________________/‾‾‾‾‾‾‾‾‾
p2      ____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________
strobe  ____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
d0..d5  ========= previous code =========X=== new code, held by the SR latch ===
                        |<-- max 8 ns -->|
```

The input is sampled when p1e falls, which is the same instant in all six channels. d is valid at most 8 ns after clk falls (7.52 ns at the slowest corner) and stays valid until the next conversion's decision, so you can register d on the rising clk edge. When clk rises, strobe and p2 fall and p1 and p1e rise after them. Holding clk high is the idle state, in which every comparator is in reset and only leakage flows.

The internal edges were checked on the clock generator and comparator core schematics with their estimated wire loads, at five corners that cross the specification's process, supply and temperature ranges (`signoff/blocks.toml`, clean-clone CI run of 0a70d5a):

| Interval | Requirement | Worst | Where |
|---|---|---|---|
| clk falling to p1e falling | at most 0.5 ns | 0.307 ns | ss_hot |
| p1e falling to p1 falling | at least 0.15 ns | 0.526 ns | ff_cold_slowrc |
| Gaps between p1 and p2, and between p2 and p1e | at least 0.2 ns | 0.508 ns | ff_cold_slowrc |
| Gaps between p1b and p2b | at least 0.2 ns | 0.296 ns | ff_cold_slowrc |
| clk falling to strobe rising | at most 5.5 ns | 5.08 ns | ss_hot |
| strobe rising to q, 0.8 mV at the core | at most 2.5 ns | 1.80 ns | ss_hot |
| Top plates settled to 0.5 mV before strobe | at least 0 ns | 0.113 ns | ff_cold_slowrc |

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

The figures below were simulated with each input pin driven from 200 Ω and loaded with 1 pF (the next stage), clk driven through 50 Ω with 100 ps edges, vrefp, vrefn and vcm each driven through 50 Ω, and 50 fF on each d. The circuit was powered up from a supply ramp with the inputs and references ramped alongside, and each run converted once before anything was measured. If your drivers are weaker, check the reference and input charge below against them.

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.71 V, −20 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low).

## Characteristics

Every figure in this section comes from the clean-clone CI run of 0a70d5a (`signoff run signoff/flash.toml`, called "CI 0a70d5a" below). "Extracted" means the whole circuit with the extracted +375 mV comparator standing in all six channels, each with its own reference wiring, and the clock generator as a schematic with estimated wire loads. "Schematic" means a block's hand-written netlist with its wire loads. Min and max are the least and greatest figure over tt, ss_cold and ff_hot, and Typ is the figure at tt, unless the condition names one corner.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Threshold error, worst of six | 0.5 mV ramp steps, mean of upward and downward crossings | 0.406 | 0.406 | 0.844 | mV | at most 20 | extracted, ramp, CI 0a70d5a |
| Hysteresis, worst of six | resolved to the 0.5 mV ramp step | 0 | 0 | 0 | mV | | extracted, ramp, CI 0a70d5a |
| Code steps against the ramp | | 0 | 0 | 0 | | 0 | extracted, ramp, CI 0a70d5a |
| Wrong codes on a sine | 4.84375 MHz, 590 mV peak, among 52 judged conversions (51 at ff_hot) | 0 | 0 | 0 | | 0 | extracted, sine, CI 0a70d5a |
| Threshold sigma | tt only, 30 mismatch samples, best and worst channel | 3.18 | | 3.82 | mV | at most 6 | extracted, sigma, CI 0a70d5a |
| Decision time, clk falling to valid d | 1 mV beyond the threshold, worst channel | 5.01 | 5.98 | 7.52 | ns | at most 8 | extracted, delay, CI 0a70d5a |
| Decision time at ss, 1.71 V, 85 C | as above | | | 7.52 | ns | at most 8 | extracted, delay, CI 0a70d5a |
| Input-referred noise with kT/C | tt, at 27 C and at 85 C, a .noise estimate | | 1.01 | 1.07 | mV rms | at most 1.5 | extracted array in track and schematic preamp, noise, CI 0a70d5a |
| Supply power | 10 MS/s, the sine above, trapezoid rule over 64 conversions | 125.0 | 148.8 | 180.6 | µW | at most 150 at tt | extracted, sine, CI 0a70d5a |
| Charge from vrefp per conversion | the sine above | 0.587 | 0.629 | 0.673 | pC | | extracted, sine, CI 0a70d5a |
| Charge into vrefn per conversion | the sine above | 0.380 | 0.408 | 0.445 | pC | | extracted, sine, CI 0a70d5a |
| Charge from an input pin per conversion, mean | the sine above, either pin | 0.471 | 0.516 | 0.553 | pC | | extracted, sine, CI 0a70d5a |
| Charge from an input pin per conversion, peak | the sine above, either pin | 0.870 | 0.892 | 0.902 | pC | | extracted, sine, CI 0a70d5a |
| Idle supply current | clk held high, mean over the last 1 µs of 2 µs | 0.0051 | 0.0054 | 0.052 | µA | at most 2 | extracted, idle, CI 0a70d5a |
| Reference and input-pin current while converting, largest | ±600 mV, settled conversion phase | 0.118 | 0.129 | 0.146 | µA | under 0.5 | extracted, delay, CI 0a70d5a |
| Lag of the sampled charge behind the pin | ss_cold only, mid-rail, in track | | | 0.275 | ns | under 0.3 | schematic array, array, CI 0a70d5a |

The supply power limit applies at tt, and the figure at ff_hot (180.6 µW) is above it. At 10 MS/s the reference charge is a mean current of 6.3 µA from vrefp and 4.1 µA into vrefn at tt, and the input charge is 5.2 µA from each pin. The two pins differ slightly at tt (mean 0.514 pC from vinp and 0.516 pC from vinn, peak 0.882 and 0.892 pC), and the Typ column gives the larger. The noise estimate includes the sampled kT/C and the preamp integrated over its integration time, and leaves out the latch's noise and the reference switches' noise at strobe.

Thresholds from the ramp, each the mean of the upward and downward crossings (extracted, CI 0a70d5a):

| Output | tt | ss_cold | ff_hot |
|---|---|---|---|
| d0 (−375 mV) | −375.03 mV | −374.28 mV | −375.16 mV |
| d1 (−225 mV) | −225.34 mV | −224.91 mV | −225.84 mV |
| d2 (−75 mV) | −75.22 mV | −74.91 mV | −75.22 mV |
| d3 (+75 mV) | +74.59 mV | +74.78 mV | +74.59 mV |
| d4 (+225 mV) | +224.72 mV | +224.28 mV | +224.72 mV |
| d5 (+375 mV) | +375.03 mV | +374.28 mV | +375.34 mV |

Threshold sigma of each channel at tt over 30 mismatch samples (extracted, CI 0a70d5a): 3.60 mV (d0), 3.74 mV (d1), 3.18 mV (d2), 3.82 mV (d3), 3.51 mV (d4) and 3.35 mV (d5).

### Stretch goals

| Row | Stretch limit | Result |
|---|---|---|
| noise_stretch | at most 0.8 mV | missed: 1.07 mV at 85 C and 1.01 mV at 27 C (extracted array and schematic preamp, CI 0a70d5a) |
| power_stretch | at most 75 µW | missed: 148.8 µW at tt (extracted, CI 0a70d5a) |

### Model and logic

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Model threshold against the whole circuit, worst of six | model by code density of 2^20 samples, whole circuit by five halvings of ±6 mV | 0.20 | 0.60 | 0.96 | mV | at most 5 | model against extracted, model, CI 0a70d5a |
| Model threshold against the ideal, worst of six | as above | 0.52 | 1.13 | 1.40 | mV | at most 20 at tt | model, model, CI 0a70d5a |
| Model noise sigma per channel | .noise of the sampling network and the preamp | 0.86 | 0.86 | 1.10 | mV | | extracted channels and schematic preamp, model, CI 0a70d5a |
| Model t0 | fit of decisions at 1 mV and 10 mV | 4.72 | 5.52 | 6.80 | ns | | extracted, model, CI 0a70d5a |
| Model tau | as above | 0.021 | 0.054 | 0.088 | ns | | extracted, model, CI 0a70d5a |
| Encoder testbench failures | 64 inputs, 42 single bubbles, 1024 model codes | | 0 | | | 0 | RTL and model in Icarus, encoder, CI 0a70d5a |
| Unknown code bits after reset | | | 0 | | | 0 | RTL in Icarus, encoder, CI 0a70d5a |
| Encoder route violations | sky130hd | | 0 | | | 0 | OpenROAD flow, encoder_flow, CI 0a70d5a |
| Encoder worst setup slack | 10 MHz, slow and fast Liberty, 5 % derate | | 36.725 | | ns | at least 0 | OpenROAD flow, encoder_flow, CI 0a70d5a |
| Encoder worst hold slack | as above, 0.2 ns hold margin in the flow | | 0.376 | | ns | at least 0 | OpenROAD flow, encoder_flow, CI 0a70d5a |

For the model rows, Min and Max are over the three corners and Typ is tt. The model's noise sigma is lower than the noise row's estimate because the model bench's clock generator drives six comparators, as in the whole circuit, and its strobe rises more slowly, which lengthens the preamp's integration (0.92 ns against 0.69 ns at tt). The encoder and flow rows are at no process corner. The flow times its slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) libraries in one run.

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

Each channel's d against the differential input over the ramp's fine windows, at the three corners (extracted, ramp). The upward sweeps are drawn solid and the downward sweeps dashed. (CI 0a70d5a)

![Sine codes](sine_codes.png)

The stage code of each of the 64 conversions of the sine at tt, against time, with the input and its value when p1e falls (extracted, sine, clean-clone CI run of 0a70d5a). Each code is drawn midway between its two thresholds.

![Decision time against overdrive](decision_time.png)

Decision time against overdrive at each corner, from the model bench. The circles are its transistor runs on six channels with the extracted comparator, filled above the threshold and open below, and the lines are the model's t0 + τ·ln(1 V / overdrive) (CI 0a70d5a). The rising decisions are about 0.15 ns slower than the falling ones, and the model takes their mean.

![Threshold sigma](sigma_histogram.png)

Threshold offsets of the 30 mismatch samples of each channel at tt, with a normal curve of the same sigma (extracted, sigma, clean-clone CI run of 0a70d5a).

![Model code density](code_density.png)

Code density of the model's 2^20-sample sine record at each corner, with the counts that the ideal thresholds give (model bench, CI 0a70d5a).

## Layout

![flash_comparator layout](flash_comparator.png)

The +375 mV comparator is drawn (67.3 × 73.5 µm), and its extraction stands in all six channels. Its 16 units form a 4 × 4 common-centroid block inside a ring of dummy units tied to vss. `signoff run signoff/comparator.toml` found it DRC clean (KLayout deck and Magic full rules) and LVS matched, with 674 fF of extracted wiring, in the clean-clone CI run of 0a70d5a. The plot is drawn by `make layout-plot`.
