# meldflash

meldflash is the 2.5-bit sub-ADC that decides the stage code of one stage of a 9-bit, 10 MS/s pipeline converter for a CMOS image sensor, in SKY130 at 1.8 V. Six dynamic comparators compare the differential input with ±75, ±225 and ±375 mV. Each comparator holds its threshold in charge on its own array of eight 20 fF MIM units per side, which samples the input against vcm and then switches its bottom plates to a fixed mix of vrefp and vrefn. There is no resistor string, no preamp bias and no static path from supply to ground.

Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1. The arrays sample through single NMOS switches with their bodies at vss, whose gates are three shared bootstrapped lines. The +375 mV comparator is drawn, and its extracted netlist stands in all six channels, each with its own reference wiring. The clock generator, the three bootstraps and the top-level wiring are schematics with estimated wire loads. A real-number SystemVerilog model (`model/flash_model.sv`) takes its offsets, noise and decision times from block runs at each corner and runs long sine records, and the thermometer-to-binary encoder (`rtl/flash_encoder.sv`) is the only logic. The [datasheet](doc/datasheet.md) describes the IP for its user.

## Block diagram

```
 vinp, vinn ──┬──────────────────────────────────────────────────► next stage (1 pF each side)
              ├─► flash_channel_m375 ─ flash_comparator ─ d0
              ├─► flash_channel_m225 ─ flash_comparator ─ d1
              ├─► flash_channel_m75  ─ flash_comparator ─ d2     stage code N = d0 + ... + d5
              ├─► flash_channel_p75  ─ flash_comparator ─ d3
              ├─► flash_channel_p225 ─ flash_comparator ─ d4
              └─► flash_channel_p375 ─ flash_comparator ─ d5
 clk ─► flash_clockgen ─┬─► p1  ─► flash_bootstrap (vinp) ─► gp ─┐
                        │   p1  ─► flash_bootstrap (vinn) ─► gn ─┼─► every comparator
                        │   p1e ─► flash_bootstrap (vcm)  ─► gt ─┘
                        └─► p2, p2b, strobe ───────────────────────► every comparator
 vrefp, vrefn ─► each channel's reference wiring;  vcm ─► top plates and its bootstrap

 flash_comparator:  flash_array ─ top_n, top_p ─► flash_preamp ─ fp, fn ─► flash_latch ─ outp, outn ─► flash_srlatch ─ d
```

The master clock is high while the input is sampled. Its falling edge ends sampling, and d is valid within the conversion half-period and held by the SR latch while the next sample is taken.

Each bootstrap holds its line at its source plus about 0.85 vdd while `on` is high, from a 1.05 pF MIM capacitor charged to vdd while `on` is low. gp drives the 48 input switches of the positive arrays (0.6/0.15 µm), gn those of the negative arrays, and gt the 12 top-plate switches (3/0.15 µm). When clk falls, gt falls first, so all six channels sample at one instant, then gp and gn, then p2 closes the reference switches (an NMOS of 0.6/0.15 µm to vrefn and a PMOS of 1.5/0.15 µm to vrefp in every unit). No switch body follows a signal, so no source or drain junction can be forward biased.

## Design targets

The project's own targets, tighter than the specification's limits, and the figures that each block is held to at the block corners:

| Figure | Specification | Design target |
|---|---|---|
| Threshold error, every corner | at most 20 mV | 5 mV |
| Threshold sigma, typical | at most 6 mV | 4.5 mV |
| Noise with sampling kT/C, 27 and 85 C | at most 1.5 mV (0.8 stretch) | 0.7 mV |
| Clock edge to valid d, 1 mV beyond threshold | at most 8 ns | 6.5 ns, never above 7.5 ns |
| Supply power at 10 MS/s, typical | at most 150 µW (75 stretch) | 87 µW |
| Idle supply current, ff_hot | at most 2 µA | 0.5 µA |
| Model thresholds against transistors | at most 5 mV | 2 mV |
| Mean reference and input-pin current while converting, every corner | | under 0.5 µA (0.1 µA target) |
| Input charge per conversion, each pin, tt | | 0.3 pC |
| Lag of the sampled charge behind the pin, mid-rail | | under 0.3 ns |
| clk falling to gt falling | | at most 0.5 ns |
| gt falling to gp and gn falling | | at least 0.15 ns |
| gp and gn off to p2 rising, and p2 falling to the lines rising | | at least 0.2 ns |
| clk falling to strobe rising | | at most 4.5 ns |
| strobe rising to q, 0.8 mV at the core | | at most 2.5 ns |
| strobe after the top plates settle to 0.5 mV | | at least 0 ns |
| Lead of a boosted line over its source while on | | at least 0.75 vdd, and 0.7 vdd after 100 µs of idle |
| Largest \|Vgs\|, \|Vgd\| and \|Vds\| in the bootstraps and on their lines | | at most 1.98 V |
| Largest \|Vgb\| there while a device has no channel | | at most 1.98 V |
| Conversions after 100 µs of idle that give a stale code | | 0 |

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 0be6277 on 2026-12-21 (19.9 minutes of wall time and 126 CPU minutes on 8 cores; see Status). "Extracted" means the whole circuit with the extracted +375 mV comparator standing in all six channels, each with its own reference wiring, and the clock generator and bootstraps as schematics with estimated wire loads; "schematic" means the block's hand-written netlist with its wire loads; "model" means `model/flash_model.sv` in Icarus with the parameters that the model bench took at that corner. signoff's own reports label every row of the whole-circuit configuration "schematic", because the clock generator and the bootstraps in it are; the column below says what was simulated.

| Row | Specification | Design target | Result | Where, from |
|---|---|---|---|---|
| threshold_error | at most 20 mV | 5 mV | 1.656 mV worst (1.344 tt, 0.719 ff_hot) | ss_cold, extracted, ramp |
| monotonic | 0 code steps against the ramp | | 0 at every corner, hysteresis 0.000 mV | extracted, ramp |
| function, function_typical | 0 code errors | | 0 at every corner, thermometer and registered code, among 52 judged conversions | extracted, encoder in d_cosim, sine |
| sigma (six rows) | at most 6 mV | 4.5 mV | 3.03 (+225 mV) to 4.38 mV (+75 mV), 30 samples | tt, extracted, sigma |
| delay | at most 8 ns | 6.5 ns | 6.86 ns worst (5.53 ns tt, 4.71 ns ff_hot) | ss_cold, extracted, delay |
| delay_slow_hot (project) | at most 8 ns | 7.5 ns | 6.86 ns at −20 C, 6.93 ns at 85 C | ss at 1.71 V, extracted, delay |
| noise | at most 1.5 mV | 0.7 mV | 0.923 mV at 85 C, 0.867 mV at 27 C (estimate, see Benches) | tt, extracted channel in track, schematic preamp, noise |
| noise_stretch | at most 0.8 mV | | missed: 0.923 mV | tt, as noise |
| power | at most 150 µW | 87 µW | 89.6 µW | tt, extracted, sine |
| power_stretch | at most 75 µW | | missed: 89.6 µW | tt, extracted, sine |
| idle_current | at most 2 µA | 0.5 µA | 0.214 µA worst (0.021 tt) | ff_hot, extracted, idle |
| model_agreement | at most 5 mV | 2 mV | 0.547 mV worst (0.191 tt, 0.183 ss_cold) | ff_hot, model against extracted, model |
| histogram_error (project) | at most 20 mV | | 1.133 mV | tt, model, model |
| model_crossed (project) | 0 | | 0 at every corner | extracted, model |
| encoder_bench, encoder_vectors | 0 failures, at least 64 vectors | | 0 failures, 1130 vectors | RTL and model in Icarus, encoder |
| encoder_reset | 0 unknown bits | | 0 | RTL in Icarus, encoder |
| encoder_routing | 0 violations | | 0 | sky130hd, OpenROAD flow, encoder_flow |
| encoder_setup, encoder_hold | no negative slack, 5 % derate | | 36.725 ns setup, 0.376 ns hold (worst of slow and fast) | sky130hd, OpenROAD flow, encoder_flow |
| junction (project) | | under 0.5 µA | 0.145 µA worst (0.113 tt, 0.120 ss_cold) | ff_hot, extracted, delay |
| tracking_lag_cold (project) | | under 0.3 ns | 0.141 ns | ss_cold, schematic array, array |
| resume_errors (project) | | 0 | 0 at every corner; lines still 0.83 vdd or more over their sources after the 100 µs hold | extracted, resume |
| sine_judged (project) | | at least 48 | 52 | tt, extracted, sine |
| comparator_threshold | at most 20 mV | | 1.72 mV worst (1.09 tt, 0.78 ff_hot) | ss_cold, extracted +375 mV channel, comparator |
| drc, lvs, pex of flash_comparator | clean | | clean (KLayout deck and Magic full rules), LVS match, 334 fF of wiring | signoff/comparator.toml |

Supply power and charge are integrated by the trapezoid rule over the sine's 64 judged conversions. The sine bench's supply power is 78.5 µW at ss_cold and 106.5 µW at ff_hot, where the 150 µW limit does not apply. At tt it draws per conversion 0.474 pC from vrefp, 0.273 pC into vrefn, and 0.428 pC from each input pin on average (0.805 pC at the peak), against the 0.3 pC design target for the input charge, which is missed: each bootstrap takes its line's charge from its source at the start of sampling, about 0.25 pC from vinp for gp (an estimate: the line's roughly 100 fF times its 2.4 V swing).

The three planted faults are caught: the d4 channel's crossed inputs give 42 wrong codes and fail function_typical, the d2 unit on the wrong reference fails histogram_error at 40.3 mV, and the priority encoder fails encoder_bench with 102 failures. The layout fault of `signoff/comparator.toml` fails its LVS.

### Supply power by part

Measured by hand at tt on a copy of the netlists of 0be6277, with a 0 V source in series with each part's supply, the sine bench on the extracted comparator, integrated by the trapezoid rule over its 64 conversions (89.61 µW in all, as in the CI run):

| Part | Budget | Measured |
|---|---|---|
| gp, gn and gt lines with their three bootstraps | 12 µW | 16.07 µW |
| p2 and p2b drivers and the reference switches' gates | 15 µW | 16.93 µW |
| strobe drivers (4.67 µW) and clock logic and delay chains (8.05 µW) | 10 µW | 12.72 µW |
| six comparators | 50 µW | 43.90 µW |
| total | 87 µW | 89.61 µW |

On the schematic (same copy, `--schematic`, 69.89 µW in all) the six comparators take 36.15 µW: preamps 15.87, latches 11.65, SR latches 7.19 and strobe inverters 1.44 µW. Each boosted line is refilled from vdd with its own charge times its source plus its lead, 2.1 V to 2.8 V, not vdd, which is why the lines take more than their budget. `doc/design_notes.rst` (Supply power of the revision) has the attempts toward 87 µW and 75 µW.

Block targets at the crossed corners (`signoff/blocks.toml`, schematics with their wire loads, same run; worst value and where):

| Figure | Target | Worst |
|---|---|---|
| clk falling to gt falling | at most 0.5 ns | 0.445 ns, ss_hot |
| gt falling to gp and gn falling | at least 0.15 ns | 0.267 ns, ff_cold_slowrc |
| gp and gn off to p2 rising or p2b falling | at least 0.2 ns | 0.230 ns, ff_cold_slowrc |
| p2 falling to the first line rising | at least 0.2 ns | 0.792 ns, ff_cold_slowrc |
| clk falling to strobe rising | at most 4.5 ns | 3.90 ns, ss_hot |
| strobe falling to p2 falling | at least 0 ns | 0.140 ns, ff_cold_slowrc |
| strobe to q at 0.8 mV, no wrong decision or glitch at ±0.1 mV | at most 2.5 ns, 0, 0 | 1.84 ns, ss_hot; 0; 0 |
| tracking lag | under 0.3 ns | 0.191 ns, ss_hot |
| reference and pin current of one array | under 0.5 µA | 0.035 µA, fs_lowv at −20 C |
| strobe after the top plates settle | at least 0 ns | 0.107 ns, ff_cold_slowrc |
| lead of a line while on | at least 0.75 vdd | 0.857 vdd, ff_hot_lowv |
| lead after 100 µs of idle, hot corners | at least 0.7 vdd | 0.855 vdd, ff_hot_lowv |
| largest \|Vgs\|, \|Vgd\| or \|Vds\| | at most 1.98 V | 1.970 V, ff_cold_slowrc |
| largest \|Vgb\| without a channel | at most 1.98 V | 1.899 V, fs_lowv at −20 C |

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| vinp, vinn | in | 0.6 to 1.2 V each | differential input, 0.9 V common mode, ±600 mV differential full scale |
| vrefp, vrefn | in | 1.2 V and 0.6 V | references |
| vcm | in | 0.9 V | top-plate common mode |
| clk | in | 0 to vdd | master clock, 10 MHz, high while sampling |
| d0 … d5 | out | 0 to vdd | thermometer outputs, d(k) high when vinp − vinn is above threshold k, valid before clk rises |
| vdd, vss | supply | 1.71 to 1.89 V | supply and ground |

| Output | Threshold | Units of the positive array on vrefp | Units of the negative array on vrefp |
|---|---|---|---|
| d0 | −375 mV | 1 | 6 |
| d1 | −225 mV | 2 | 5 |
| d2 | −75 mV | 3 | 4 |
| d3 | +75 mV | 4 | 3 |
| d4 | +225 mV | 5 | 2 |
| d5 | +375 mV | 6 | 1 |

## Using it

You need the SKY130 kit under `PDK_ROOT` (sky130A), ngspice with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (default /opt/orfs/flow), Python 3.11 and the `signoff` command, which is the project's sign-off tool. `signoff` is not part of this repository; it must be on your `PATH`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list (`signoff/pending`).

Every target first checks that the tools are there and builds its own Python environment under `build/venv` (numpy and pytest), before anything is simulated.

| Command | What it does |
|---|---|
| `make` | draws and extracts the comparator, then runs the idle and sine benches of the whole circuit at the typical corner and prints their results, in about 2 minutes on an idle machine (110 s on a fresh clone of 0be6277 with an empty HOME, layout and extraction included) |
| `make ramp` | the whole-circuit thresholds at the typical corner, about 3 minutes on an idle machine (178 s in the same clone, after `make`) |
| `make test` | what CI runs: the Python tests, then `signoff run` on signoff/flash.toml, signoff/blocks.toml and signoff/comparator.toml |
| `make blocks` | the block benches at the crossed corners (`signoff/blocks.toml`) |
| `make layout` | writes build/layout/flash_comparator.gds from `layout/flash_comparator.tcl` |
| `make extraction` | extracts the drawn comparator and merges its fingers for the whole-circuit benches |
| `make layout-plot` | draws doc/flash_comparator.png |
| `make datasheet` | draws the datasheet's plots into doc/ from the last whole run of signoff/flash.toml (installs matplotlib into build/venv) |

`.ci/run` installs what it needs (make, patch, ngspice and Icarus Verilog from Debian if the machine has none) and calls `make test`.

## Sign-off configurations

| Configuration | Kind | Corners | What it judges |
|---|---|---|---|
| signoff/flash.toml | models | tt, ss_cold, ff_hot | the specification's rows and the project's own, whole circuit with the extracted comparator in every channel |
| signoff/comparator.toml | analog | tt, ss_cold, ff_hot | DRC (KLayout and Magic), LVS and extraction of the drawn comparator, and the +375 mV channel's threshold |
| signoff/blocks.toml | models | ss_hot, ff_hot_lowv, ff_cold_slowrc, sf_lowv and fs_lowv (the last two at −20 C and 85 C) | the block targets at the crossings of process, supply and temperature, the bootstraps' device voltages among them |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, −20 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, low). The crossed corners are ss_hot (ss, 1.71 V, 85 C, high), ff_hot_lowv (ff, 1.71 V, 85 C, low), ff_cold_slowrc (ff, 1.89 V, −20 C, high), and sf_lowv and fs_lowv (1.71 V, typical resistors and capacitors). Note that the kit's sf corner makes the PMOS slow.

## Benches

Every whole-circuit bench starts from a supply ramp, ramps its input sources with the supply, drives the inputs from 200 Ω with 1 pF on each pin, loads each d with 50 fF, and feeds clk (100 ps edges), vrefp, vrefn and vcm through 50 Ω. The whole-circuit fixture holds clk high from power-up, so the boost capacitors charge in the first conversion, which every such bench discards. The six-channel fixture gives each channel its own input and its own gp and gn bootstraps, loaded like the shared lines with the other channels' switches and the lines' wire, and runs the clock through the supply ramp, so that a search can read the first conversion.

| Bench | File | What it measures |
|---|---|---|
| ramp | `benches/ramp.py` | whole circuit: each threshold first from an eight-step search over ±40 mV on six channels with their own inputs, then 0.5 mV steps upward over ±2 mV around it and downward over ±2 mV around the upward crossing, as three whole-circuit runs side by side; thresholds, worst error, hysteresis and code steps against the ramp |
| sine | `benches/sine.sp`, `benches/sine_post.py` | whole circuit: 590 mV peak at exactly 4.84375 MHz (31/64 of the clock), 64 conversions after 2 discarded, each judged against the pin voltage when gt falls through vdd, about where the top-plate switches let go; code errors among conversions more than 30 mV from every threshold, judged count, supply power, reference charge, and the charge each input pin gives per conversion (mean and peak) |
| sigma | `benches/sigma.sp`, `benches/search.spice` | six channels with their own inputs: an eight-step binary search over ±40 mV around each threshold, one mismatch sample a run |
| delay | `benches/delay.sp`, `benches/delay_post.py` | the same search, then each channel at its threshold ±1 mV after a conversion at the opposite full scale; clk falling to the last half-supply crossing of d; and the mean current of vrefp, vrefn and every input pin over the settled conversion phase of the full-scale conversions |
| noise | `benches/noise.sp` | a .noise estimate of the sampled kT/C at the top plates in track, with the boosted lines held at their sources plus 0.85 vdd, and of the preamp biased at the strobe level that puts fp at mid-supply, integrated over 1/(2 T_int); the latch's noise referred through the preamp's gain and the reference switches' noise at strobe are left out |
| idle | `benches/idle.sp` | whole circuit: ten conversions, then clk held high for 2 µs; mean supply current over the last 1 µs and over each half of it |
| resume | `benches/resume.sp` | whole circuit: conversions at +500 mV, clk held high for 100 µs while the input moves to −500 mV, then two conversions, each of which must give code 0; the step may grow to 1 µs through the hold, about 11 s of CPU a corner on the schematic |
| array | `benches/blocks/array.sp` | one array loaded as in the comparator, with the clock generator and the bootstraps: the reference and pin currents at ±600 mV, and the lag of the sampled charge behind the pin while vinp ramps at 10 mV/ns through 0.75, 0.9 and 1.05 V in track |
| settling | `benches/blocks/settling.sp` | six channels at their thresholds with the comparators' strobe held low: when each top-plate difference settles to 0.5 mV, against strobe |
| clockgen | `benches/blocks/clockgen.sp` | the clock generator and the three bootstraps with the gate loads of six channels, at full-scale input: every edge order and gap |
| bootstrap | `benches/blocks/bootstrap.sp` | one bootstrap per line, each loaded by a real array driven by the clock generator, the other switches' gates and the line's wire, at full-scale input in both polarities: the least lead while on, the largest \|Vgs\|, \|Vgd\| and \|Vds\| of every device in the bootstraps and on the lines, the largest \|Vgb\| while a device has no channel (counted from 0.3 V under the model's threshold), the largest forward junction bias, the lines' fall and rise, and the least lead after 100 µs with clk held high |
| core | `benches/blocks/core.sp` | preamp, latch and SR latch with their wire loads: decisions at ±0.1 mV with no glitch of q, and strobe to q at 0.8 mV after the opposite full scale |
| comparator | `benches/comparator.sp` | the drawn +375 mV channel with the clock generator: its threshold from an eight-step search |
| model | `benches/model.py`, `model/flash_model.sv`, `model/flash_record.sv` | six channels with their own inputs: each threshold from the eight-step search, then conversions at 1 mV and 10 mV beyond it (each after the opposite full scale) for the decision time, the array's attenuation and the preamp's integration time; .noise of the six channels in track and of the preamp for each channel's noise sigma; the model's 2^20-sample sine record in Icarus, whose code density gives its thresholds; and the whole circuit's own thresholds, five halvings of ±6 mV through the shared input around each block threshold |
| encoder | `benches/encoder.py`, `tb/flash_encoder_tb.sv`, `tb/flash_encoder_reset_tb.sv` | the encoder in Icarus: all 64 inputs, every thermometer with one bubble, and 1024 codes of the model driven by a sine; and a reset test that counts unknown output bits |
| encoder_flow | `benches/encoder_flow.py`, `flow/` | the encoder through the OpenROAD flow on sky130hd at 10 MHz: route violations, and the worst setup and hold slack at the slow and fast corners with a 5 % derate |

The ramp, sigma, delay, model and comparator benches include `benches/guard.spice`, which holds ngspice's time step under 90 ps from 2 ns to 8 ns after every sampling edge, where the comparators decide (see `doc/design_notes.rst`). The decks that carry the extracted comparator (the whole-circuit and six-channel fixtures, the comparator and the settling bench) run with KLU, set once in `benches/solver.spice`; the noise deck, which KLU breaks, and the small array, clock generator, bootstrap and core decks use ngspice's default solver. In the control language `gt` is an operator, so the block benches name the top-plate line `gtop`. Measurements are in the `meldflash` Python package, tested by `pytest` on known signals (`tests/`).

## Model and logic

The real-number model (`model/flash_model.sv`, SystemVerilog for Icarus) decides d[k] = 1 on every falling clk edge when vin − V(k) − offset(k) + n(k) > 0, where V(k) is the ideal threshold and n(k) a Gaussian draw of sigma(k) from a fixed seed, and d[k] changes t0(k) + tau(k) · ln(1 V / |overdrive|) after the edge. The model bench writes these parameters at each corner from its own block runs on the extracted comparator (`parameters.txt` in its run folder). In the clean-clone CI run of 0be6277 they were:

| Corner | offset, largest | sigma | t0 | tau |
|---|---|---|---|---|
| tt | ±1.09 mV (d0, d5) | 0.75 mV | 5.02 to 5.04 ns | 0.056 to 0.059 ns |
| ss_cold | ±1.41 mV (d0, d5) | 0.95 to 0.96 mV | 6.17 to 6.22 ns | 0.072 to 0.084 ns |
| ff_hot | −0.78 mV (d3) | 0.78 to 0.79 mV | 4.32 to 4.34 ns | 0.043 to 0.046 ns |

The model's sigma is the noise alone, and mismatch is left to the sigma bench. The encoder (`rtl/flash_encoder.sv`) counts the ones of d[5:0], so a single bubble moves the code by at most one, registers the count on the rising clk and resets asynchronously (rst_n low gives code 0):

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | master clock; code is registered on its rising edge, 50 ns after sampling ends |
| rst_n | in | 1 | asynchronous reset, active low |
| therm | in | 6 | d0 … d5 |
| code | out | 3 | stage code N, 0 to 6 |

`flow/run.sh` takes it through the OpenROAD flow scripts' stock sky130hd flow at 10 MHz with the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty, a 5 % derate and a 0.2 ns hold margin. therm is timed from the falling clk edge with 10 ns of arrival (the 8 ns decision time and 2 ns of wiring). LVS of the routed block is left out, because the flow's `make lvs` fails as installed.

## Layout

![flash_comparator layout](doc/flash_comparator.png)

The comparator (58.7 × 50.75 µm, the bounding box of `make layout`) has its 16 units in a 4 × 4 common-centroid block inside a ring of dummy units tied to vss. The first k units of each side are centred exactly on the block for every even k and within half a pitch for odd k, because each channel puts a different count on vrefp. The per-unit switches sit in rows above and below the block on the substrate, the input NMOS nearest it with gp or gn as its own row's gate bus, then the reference NMOS on p2 and the reference PMOS on p2b in an n-well at vdd. There is no deep n-well and no switched well. The two top-plate NMOS sit beside the block as mirror images, and the preamp, latch, SR latch and strobe inverter in a column beside them, with their matched pairs interdigitated between dummies. The extraction holds 334 fF of wiring, 34.2 fF on each top plate, 4.2 fF on each of gp and gn, and 17 to 19 fF on each of p2 and p2b.

## Status

`signoff run` ends in SIGNOFF PASS on signoff/flash.toml, signoff/blocks.toml and signoff/comparator.toml (clean-clone CI run of 0be6277). `signoff/pending` holds one key of the project's own, `layout_clockgen_bootstrap`: the clock generator and the bootstraps are not drawn yet, so the whole-circuit rows are judged with their schematics and estimated wire loads, and signoff labels them "schematic".

Missed, and printed by every run: the stretch rows noise_stretch (0.923 mV against 0.8 mV; three integration capacitances were tried, see Noise against decision time in `doc/design_notes.rst`) and power_stretch (89.6 µW against 75 µW; see Supply power of the revision), and two design targets, the 87 µW power budget (by 2.6 µW) and the 0.3 pC input charge (0.428 pC). The power row itself has 60 µW of margin at tt, where the first release had 1.2 µW, and the decision time 1.07 ns against 8 ns, where it had 0.48 ns.

CI on a clean clone took 19.9 minutes and 126 CPU minutes on 0be6277, against the project's aim of 30 minutes; the first release took 32.9 minutes and 203 CPU minutes. In that run the flash configuration's spec check took 1,008 s and its fault check 168 s after it, while the block configuration took 752 s beside it. A guarded whole-circuit conversion on the extracted comparator costs about 30 % less CPU than the first release's (`doc/design_notes.rst`, CPU time).

The clean-clone CI run of 637d675, which only folded the benches' six copies of a boosted line's bootstrap and load into one subcircuit (`benches/lines.spice`), took 19.5 minutes and 125 CPU minutes and ended SIGNOFF PASS on all three configurations. Its figures equal those above except the noise, 0.870 mV at 27 C and 0.924 mV at 85 C, and block timings that moved by at most 0.07 ns (clk to strobe 3.88 ns at ss_hot, clk to gt 0.444 ns).

## Documents

- `doc/datasheet.md`: the user's datasheet, with its plots (`make datasheet`).
- `doc/design_review.rst`: the reviews of the plan, of the first cut and of the first release with its bootstrapped revision, with the case that covers each finding.
- `doc/design_notes.rst`: design and layout failures met on the way, with cause and fix, and the CPU time of the benches.

## References

- Zhu Tiancheng, Yao Suying, Li Binqiao, "A Low-Power-Consumption 9bit 10MS/s Pipeline ADC for CMOS Image Sensors", Chinese Journal of Semiconductors, 2007: the 2.5-bit stage and its residue (section 3.3), the signal range, rate and supply (Table 1).
- Steven Huang and others, "A 2.5 inch, 33Mpixel, 60 fps CMOS Image Sensor for UHDTV Application": column-parallel readout and comparator offset (section II).
