# meldflash

meldflash is the 2.5-bit sub-ADC that decides the stage code of one stage of a 9-bit, 10 MS/s pipeline converter for a CMOS image sensor, in SKY130 at 1.8 V. Six dynamic comparators compare the differential input with ±75, ±225 and ±375 mV. Each comparator holds its threshold in charge on its own array of eight 20 fF MIM units per side, which samples the input against vcm and then switches its bottom plates to a fixed mix of vrefp and vrefn. There is no resistor string, no preamp bias and no static path from supply to ground.

This release is the first transistor-level cut. Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1, with estimated wire loads. Nothing is drawn yet, and the model, the encoder and the datasheet are still to come (see Status).

## Block diagram

```
 vinp, vinn ──┬──────────────────────────────────────────────► next stage (1 pF each side)
              ├─► flash_channel_m375 ─ flash_comparator ─ d0
              ├─► flash_channel_m225 ─ flash_comparator ─ d1
              ├─► flash_channel_m75  ─ flash_comparator ─ d2     stage code N = d0 + ... + d5
              ├─► flash_channel_p75  ─ flash_comparator ─ d3
              ├─► flash_channel_p225 ─ flash_comparator ─ d4
              └─► flash_channel_p375 ─ flash_comparator ─ d5
 clk ─► flash_clockgen ─► p1, p1e, p2, their complements, strobe ─► every comparator
 vrefp, vrefn ─► each channel's reference wiring;  vcm ─► top plates

 flash_comparator:  flash_array ─ top_n, top_p ─► flash_preamp ─ fp, fn ─► flash_latch ─ outp, outn ─► flash_srlatch ─ d
```

The master clock is high while the input is sampled. Its falling edge ends sampling, and d is valid within the conversion half-period and held by the SR latch while the next sample is taken.

## Results

Every figure below comes from one `signoff run signoff/flash.toml` on a clean clone of this release, read from `build/signoff/flash/spec/table.md`. Every netlist is the schematic, with estimated wire loads. The sigma rows draw 30 fixed-seed mismatch samples at tt.

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Threshold error, worst of the six | at most 20 mV | 3.75 mV (2.75 at tt, 1.75 at ff_hot) | ss_cold | ramp |
| Code steps against the ramp | 0 | 0 | every corner | ramp |
| Ramp sweeps that never crossed (project row) | 0 | 0 | every corner | ramp |
| Wrong codes on a 4.84375 MHz sine at 10 MS/s | 0 | 0 | tt, ss_cold, ff_hot | sine |
| Judged conversions of the sine (project row) | at least 48 | 52 | tt | sine |
| Threshold sigma | at most 6 mV | 3.13 to 3.94 mV | tt | sigma |
| Clock edge to valid d, 1 mV beyond threshold | at most 8 ns | 5.71 ns (4.54 at tt, 3.83 at ff_hot) | ss_cold | delay |
| Input-referred noise with kT/C, a .noise estimate | at most 1.5 mV (0.8 stretch) | 0.98 mV at 27 C, 1.02 mV at 85 C | tt | noise |
| Supply power at 10 MS/s | at most 150 µW (75 stretch) | 87.6 µW | tt | sine |
| Supply current, clock held high | at most 2 µA | 0.049 µA | ff_hot | idle |
| Reference charge per conversion | | 0.43 pC from vrefp, 0.35 pC into vrefn | tt | sine |
| Model thresholds against transistors | at most 5 mV | not built yet | | |

The ramp's thresholds, each the mean of the upward and downward fine crossings, which agree to within the 0.5 mV step at every corner (no hysteresis seen):

| Threshold | tt | ss_cold | ff_hot |
|---|---|---|---|
| −375 mV (d0) | −372.25 mV | −371.25 mV | −373.25 mV |
| −225 mV (d1) | −223.25 mV | −222.75 mV | −223.75 mV |
| −75 mV (d2) | −74.25 mV | −74.25 mV | −74.75 mV |
| +75 mV (d3) | +74.25 mV | +74.25 mV | +74.75 mV |
| +225 mV (d4) | +223.25 mV | +222.75 mV | +223.75 mV |
| +375 mV (d5) | +372.25 mV | +371.25 mV | +373.25 mV |

The whole CI run (`.ci/run` on a clean clone, 8 cores) took 30.1 minutes and 144 CPU minutes.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode, ±600 mV differential full scale |
| vrefp, vrefn | in | references, 1.2 V and 0.6 V |
| vcm | in | top-plate common mode, 0.9 V |
| clk | in | master clock, 10 MHz, high while sampling |
| d0 … d5 | out | thermometer outputs, d(k) high when vinp − vinn is above threshold k, valid before clk rises |
| vdd, vss | supply | 1.8 V and ground |

| Output | Threshold | Units of the positive array on vrefp | Units of the negative array on vrefp |
|---|---|---|---|
| d0 | −375 mV | 1 | 6 |
| d1 | −225 mV | 2 | 5 |
| d2 | −75 mV | 3 | 4 |
| d3 | +75 mV | 4 | 3 |
| d4 | +225 mV | 5 | 2 |
| d5 | +375 mV | 6 | 1 |

## Using it

You need the SKY130 kit under `PDK_ROOT` (sky130A), ngspice, Python 3.11 with numpy, scipy and matplotlib, and the `signoff` command, which is the project's sign-off tool. `signoff` is not part of this repository; it must be on your `PATH`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`).

| Command | What it does |
|---|---|
| `make` | runs the whole circuit at the typical corner (sine, ramp and idle benches) and prints their results |
| `make test` | what CI runs: the Python tests, then `signoff run signoff/flash.toml`, whole |
| `make blocks` | the block benches of the clock generator and the comparator core, run by hand at tt |

`.ci/run` installs what it needs (the Python packages in a virtual environment under `build/`, and ngspice from Debian if the machine has none) and calls `make test`.

## Benches

Every whole-circuit bench starts from a supply ramp, drives the inputs from 200 Ω with 1 pF on each pin, loads each d with 50 fF, and feeds clk (100 ps edges), vrefp, vrefn and vcm through 50 Ω. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, −20 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, low).

| Bench | File | What it measures |
|---|---|---|
| ramp | `benches/ramp.py` | whole circuit: 6 mV steps over ±30 mV around each ideal threshold, then 0.5 mV steps upward over ±4 mV around each coarse crossing, then downward over ±2 mV around each upward crossing; thresholds, worst error, hysteresis and code steps against the ramp |
| sine | `benches/sine.sp`, `benches/sine_post.py` | whole circuit: 590 mV peak at exactly 4.84375 MHz (31/64 of the clock), 1.7° at the first judged sampling edge, 64 conversions after 2 discarded; code errors among conversions more than 30 mV from every threshold, judged count, supply power, reference charge |
| sigma | `benches/sigma.sp`, `benches/search.spice` | six channels with their own inputs: an eight-step binary search over ±40 mV around each threshold, one mismatch sample a run |
| delay | `benches/delay.sp`, `benches/delay_post.py` | the same search, then each channel at its threshold ±1 mV after a conversion at the opposite full scale; clk falling to the last half-supply crossing of d |
| noise | `benches/noise.sp` | a .noise estimate: sampled kT/C at the top plates in track, and the preamp biased at the strobe level that puts fp at mid-supply, integrated over 1/(2 T_int) |
| idle | `benches/idle.sp` | whole circuit: ten conversions, then clk held high for 2 µs; mean supply current over the last 1 µs and over each half of it |

The ramp, sigma and delay benches include `benches/guard.spice`, whose breakpoints hold ngspice's time step under 100 ps while the comparators decide (see `doc/design_notes.rst`). Measurements are in the `meldflash` Python package, tested by `pytest` on known signals (`tests/`).

## Status

This is a first cut on schematics. Every binding row that has a bench is met at every corner it names, on the schematic. The stretch rows are missed: the noise estimate is 1.02 mV against 0.8 mV, and the supply power is 87.6 µW against 75 µW.

Still to come, each listed in `signoff/pending` with its reason: the drawn +375 mV comparator and its own configuration (DRC, LVS, extraction), the real-number SystemVerilog model and its agreement row, the thermometer-to-binary encoder with its bench, reset test and OpenROAD flow, the datasheet, and the planted faults that belong to those parts. `signoff run` therefore ends in `SIGNOFF OPEN`, not `SIGNOFF PASS`, and this release is not signed off.

One design budget that is not a row of the specification is open: the sampled charge lags the input by 0.43 ns at ss_cold and mid-rail (`benches/blocks/switches.sp`), against the 0.3 ns the plan allows. The sine bench meets function at every corner with that lag.

## Documents

- `doc/design_review.rst`: the review of the plan, with the case that covers each finding.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.

## References

- Zhu Tiancheng, Yao Suying, Li Binqiao, "A Low-Power-Consumption 9bit 10MS/s Pipeline ADC for CMOS Image Sensors", Chinese Journal of Semiconductors, 2007: the 2.5-bit stage and its residue (section 3.3), the signal range, rate and supply (Table 1).
- Steven Huang and others, "A 2.5 inch, 33Mpixel, 60 fps CMOS Image Sensor for UHDTV Application": column-parallel readout and comparator offset (section II).
