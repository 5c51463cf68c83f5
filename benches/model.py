"""Real-number model from block runs, its sine record, and the whole circuit's thresholds."""

import os
import subprocess
import sys

import numpy as np

from meldflash import delay, edges, model, raw, spice

OVERDRIVES = (1e-3, 10e-3)
FULL_SCALE = 0.6
SEARCH_WINDOW = 0.040
WINDOW = 6e-3
HALVINGS = 5
GROUPS = ((0, 1), (2, 3), (4, 5))


def step_points(names):
    """PWL points, in control-language variables, that ramp with the supply to the first
    level and hold level k for conversion k, changing 45 ns before each sampling edge."""
    points = ["0 0", f"100n $&{names[0]}"]
    for index in range(1, len(names)):
        start = (spice.FIRST_EDGE + index * spice.PERIOD - 45e-9) * 1e9
        points += [f"{start:.2f}n $&{names[index - 1]}", f"{start + 1:.2f}n $&{names[index]}"]
    return " ".join(points)


def block_deck():
    """The six-channel search, then eight conversions of every channel in the same run: each
    timed conversion, at an overdrive beyond the channel's own threshold, follows one at the
    opposite full scale. One process, so that the circuit is built once."""
    plan, expected = [], []
    for overdrive in OVERDRIVES:
        plan += [-FULL_SCALE, overdrive, FULL_SCALE, -overdrive]
        expected += [0, 1, 1, 0]
    lines = ["let found = (lo + hi) / 2", "let step = hi - lo"]
    for channel in range(6):
        lines += [f"let x = found[{channel}]", f'echo "found{channel} = $&x"',
                  f"let x = step[{channel}]", f'echo "step{channel} = $&x"',
                  f"let x = seen_low[{channel}]", f'echo "low{channel} = $&x"',
                  f"let x = seen_high[{channel}]", f'echo "high{channel} = $&x"']
        names = []
        for index, level in enumerate(plan):
            value = f"{level}" if abs(level) == FULL_SCALE else f"found[{channel}] + ({level})"
            lines += [f"let p{index} = ({value}) / 2", f"let n{index} = -({value}) / 2"]
            names.append(str(index))
        # the search leaves the level sources at its last input; the step sources carry the input
        lines.append(f"alter @v.xin{channel}.vp[pwl] = [ 0 0 100n 0.9 ]")
        lines.append(f"alter @v.xin{channel}.vn[pwl] = [ 0 0 100n 0.9 ]")
        lines.append(f"alter @v.xin{channel}.vstepp[pwl] = [ {step_points(['p' + name for name in names])} ]")
        lines.append(f"alter @v.xin{channel}.vstepn[pwl] = [ {step_points(['n' + name for name in names])} ]")
    saved = ["v(clk)", "v(strobe)"] + [f"v(d{k})" for k in range(6)]
    for name in spice.THRESHOLD_NAMES:
        saved += [f"v(x{name}.xcomparator.{node})" for node in ("top_p", "top_n", "fp", "fn")]
    deck = (spice.head("meldflash model, thresholds, decision times and attenuation of each channel", spice.CHANNELS)
            + f'.include "{spice.root()}/benches/search.spice"\n'
            + ".control\n" + "\n".join(lines) + "\n"
            + f"tran 10n {spice.FIRST_EDGE + (len(plan) - 1) * spice.PERIOD + 52e-9:.4e}\n"
            + f"write block.raw {' '.join(saved)}\n.endc\n.end\n")
    return deck, plan, expected


def read_found(log):
    """Each channel's block threshold and whether its search bracketed it. A threshold that
    the window never brackets is reported one step beyond the window's edge."""
    values = dict(spice.RESULT.findall(log))
    try:
        middle, step, low, high = (np.array([float(values[f"{key}{channel}"]) for channel in range(6)])
                                   for key in ("found", "step", "low", "high"))
    except (KeyError, ValueError) as missing:
        raise spice.SimulationError(f"the block run printed no usable {missing}") from None
    return model.search_result(middle, step, low, high, spice.IDEAL, SEARCH_WINDOW)


def read_block(plot, bracketed, plan, expected, vdd):
    """Decision times, attenuation and integration time of each channel.

    A channel whose search never bracketed its threshold is converted on the wrong side
    of it and gets no decision times; its search already fails the bench's own row.
    """
    time = plot.time
    edges_at = spice.FIRST_EDGE + np.arange(len(plan)) * spice.PERIOD
    strobe_quarter = edges.following(edges_at, edges.crossings(time, plot["strobe"], vdd / 4, "rising"), 10e-9)
    strobe_half = edges.following(edges_at, edges.crossings(time, plot["strobe"], vdd / 2, "rising"), 10e-9)
    timed = [index for index, level in enumerate(plan) if abs(level) != FULL_SCALE]

    points, alphas, integration = [], [], []
    for channel, name in enumerate(spice.THRESHOLD_NAMES):
        for index in timed if bracketed[channel] else ():
            value = delay.decision_delay(time, plot["clk"], plot[f"d{channel}"], vdd, edges_at[index], expected[index])
            if value >= delay.NO_DECISION_NS:
                raise spice.SimulationError(f"{name}: no decision at {plan[index] * 1e3:+.1f} mV beyond the threshold")
            points.append((channel, plan[index], value))

        # attenuation from the top plates' difference at two inputs of each sign, so
        # offsets and kickback common to both cancel
        prefix = f"x{name}.xcomparator."
        difference = edges.value_at(time, plot[prefix + "top_p"] - plot[prefix + "top_n"], strobe_quarter)
        slopes = []
        for first, second in ((timed[0], timed[2]), (timed[1], timed[3])):
            slopes.append(-(difference[second] - difference[first]) / (plan[second] - plan[first]))
        alphas.append(np.mean(slopes))

        # preamp integration: strobe at half supply until the outputs' mean falls through it
        middle = (plot[prefix + "fp"] + plot[prefix + "fn"]) / 2
        falls = edges.following(strobe_half[timed], edges.crossings(time, middle, vdd / 2, "falling"), 5e-9)
        integration.append(np.mean(falls - strobe_half[timed]))
    return points, np.array(alphas), np.array(integration)


def noise_deck():
    """The noise bench's method for every channel: kT/C of the six channels in track on a
    shared input, and the preamp alone at the strobe level that holds its outputs mid-supply."""
    _, netlist, header, _ = spice.corner()
    channels = "".join(f"X{name} vinp vinn vrefp vrefn vcm gp gn gt p2 p2b strobe d{k} vdd 0 flash_channel_{name}\n"
                       f"Cd{k} d{k} 0 50f\n" for k, name in enumerate(spice.THRESHOLD_NAMES))
    control = "".join(f"noise v(x{name}.xcomparator.top_n, x{name}.xcomparator.top_p) vsp dec 20 1k 100g\n"
                      f"setplot noise{2 * k + 2}\nlet const.ktc{k} = onoise_total\n"
                      for k, name in enumerate(spice.THRESHOLD_NAMES))
    return f"""* meldflash model, noise of each channel
.include "{header}"
.include "{netlist}"
.include "{spice.root()}/circuits/flash_channels.spice"
.include "{spice.root()}/circuits/flash_preamp.spice"

* six channels in track on the shared input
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
Vdd vdd 0 {{vdd}}
* boosted lines in track, at their sources plus 0.85 vdd
Egp gp 0 vol='v(vinp) + 0.85 * vdd'
Egn gn 0 vol='v(vinn) + 0.85 * vdd'
Egt gt 0 vol='v(vcm) + 0.85 * vdd'
Vp2 p2 0 0
Vp2b p2b 0 {{vdd}}
Vstrobe strobe 0 0
{channels}
* preamp alone with the extracted wire of fp and fn
Vpin pin 0 0.87 ac 1
Vpinn pinn 0 0.87
Vpstrobe pstrobe 0 0.9
Xpreamp pin pinn pstrobe pfp pfn vdd 0 flash_preamp
Cw_pfp pfp 0 11f
Cw_pfn pfn 0 11f

.control
{"".join(f"let ktc{k} = 0{chr(10)}" for k in range(6))}let white = 0
{control}
dc vpstrobe 0.4 1.6 0.01
let half = v(vdd)[0] / 2
meas dc strobe_bias when v(pfp)=$&half fall=1
alter vpstrobe dc = $&strobe_bias
noise v(pfp, pfn) vpin dec 20 1k 10g
setplot noise{2 * len(spice.THRESHOLD_NAMES) + 1}
let index = 80
let at = frequency[index]
let const.white = inoise_spectrum[index]
echo "preamp white level taken at $&at Hz"
setplot const
{"".join(f'echo "ktc{k} = $&ktc{k}"{chr(10)}' for k in range(6))}echo "white = $&white"
.endc
.end
"""


def read_noise(log):
    values = dict(spice.RESULT.findall(log))
    try:
        return np.array([float(values[f"ktc{k}"]) for k in range(6)]), float(values["white"])
    except (KeyError, ValueError) as missing:
        raise spice.SimulationError(f"the noise deck printed no usable {missing}") from None


def search_deck(group, found):
    """Halvings of each group channel's window on the whole circuit. Every pass starts from
    a supply ramp and converts once for each channel of the group, after a dummy conversion
    at the first one's input."""
    count = len(group)
    inputs = [0] + list(range(count))
    reads = [spice.FIRST_EDGE + (index + 1) * spice.PERIOD + 49e-9 for index in range(count)]

    # A vector set by its plot's name inside the loop must exist beforehand.
    control = [
        f"compose center values {' '.join(f'({found[channel]:.7f})' for channel in group)}",
        f"let lo = center - {WINDOW}", f"let hi = center + {WINDOW}",
        f"let seen_low = vector({count}) * 0", f"let seen_high = vector({count}) * 0",
        "let invalid = 0", "let x = 0", "let pass = 0", "let mid = center",
        *[f"let {pin}{index} = 0" for pin in "pn" for index in range(len(inputs))],
        f"while pass < {HALVINGS}",
        "  let const.mid = (const.lo + const.hi) / 2",
        *[f"  let const.p{index} = 0.9 + const.mid[{slot}] / 2" for index, slot in enumerate(inputs)],
        *[f"  let const.n{index} = 0.9 - const.mid[{slot}] / 2" for index, slot in enumerate(inputs)],
        f"  alter @vinp[pwl] = [ {step_points([f'const.p{index}' for index in range(len(inputs))])} ]",
        f"  alter @vinn[pwl] = [ {step_points([f'const.n{index}' for index in range(len(inputs))])} ]",
        f"  tran 10n {spice.FIRST_EDGE + count * spice.PERIOD + 52e-9:.4e}",
        *[f"  meas tran level{index} find v(d{channel}) at={reads[index]:.4e}" for index, channel in enumerate(group)],
        "  let supply = v(vdd)[length(v(vdd)) - 1]",
        f"  compose levels values {' '.join(f'level{index}' for index in range(count))}",
        "  let decision = levels gt (supply / 2)",
        f"  let const.invalid = const.invalid + {count} * mean((levels gt 0.1 * supply) and (levels lt 0.9 * supply))",
        "  let const.hi = decision * const.mid + (1 - decision) * const.hi",
        "  let const.lo = (1 - decision) * const.mid + decision * const.lo",
        "  let const.seen_high = const.seen_high + decision",
        "  let const.seen_low = const.seen_low + 1 - decision",
        "  destroy",
        "  let const.pass = const.pass + 1",
        "end",
        "setplot const",
        *[line for index, channel in enumerate(group) for line in (
            f"let x = (lo[{index}] + hi[{index}]) / 2", f'echo "whole{channel} = $&x"',
            f"let x = hi[{index}] - lo[{index}]", f'echo "step{channel} = $&x"',
            f"let x = seen_low[{index}]", f'echo "low{channel} = $&x"',
            f"let x = seen_high[{index}]", f'echo "high{channel} = $&x"')],
        'echo "invalid = $&invalid"',
    ]
    return (spice.head(f"meldflash model, whole-circuit search of d{group[0]} to d{group[-1]}")
            + "Vinp vinp_source 0 pwl(0 0 100n 0.9)\nVinn vinn_source 0 pwl(0 0 100n 0.9)\n"
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def whole_search(found):
    """Each channel's threshold on the whole circuit through the shared input, by halvings
    of a window centred on its block result. The groups of channels run side by side,
    which cuts the bench's serial path, the longest part of the planted-fault check."""
    decks = {f"whole_{group[0]}{group[-1]}": search_deck(group, found) for group in GROUPS}
    logs, seconds = spice.logs_together(decks)
    values = {}
    for name, log in logs.items():
        printed = dict(spice.RESULT.findall(log))
        try:
            if float(printed["invalid"]) > 0:
                raise spice.SimulationError(f"{name}: {printed['invalid']} decisions read between the logic levels")
        except (KeyError, ValueError):
            raise spice.SimulationError(f"{name} printed no usable count of invalid decisions") from None
        values.update(printed)
    try:
        middle, step, seen_low, seen_high = (np.array([float(values[f"{key}{channel}"]) for channel in range(6)])
                                             for key in ("whole", "step", "low", "high"))
    except (KeyError, ValueError) as missing:
        raise spice.SimulationError(f"the whole-circuit search printed no usable {missing}") from None

    return (*model.search_result(middle, step, seen_low, seen_high, found, WINDOW), seconds)


def start_record(folder):
    """Compile the model and its sine record and start it; it runs beside the searches."""
    compiled = folder / "record.vvp"
    sources = [spice.root() / "model" / "flash_model.sv", spice.root() / "model" / "flash_record.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, sources)], check=True, cwd=folder)
    return subprocess.Popen(["vvp", "-n", str(compiled), "+parameters=parameters.txt"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def main():
    folder, _, _, vdd = spice.corner()

    # Block threshold of each channel, each with its own input, then decision times at
    # two overdrives, the attenuation and the preamp's integration time. The noise of
    # every channel runs beside it, in a deck of its own because KLU breaks .noise.
    deck, plan, expected = block_deck()
    logs, seconds = spice.logs_together({"block": deck, "noise": noise_deck()})
    print(f"model: block and noise runs took {seconds:.0f} s of CPU", file=sys.stderr)
    found, bracketed = read_found(logs["block"])
    for name, value, crossed in zip(spice.THRESHOLD_NAMES, found, bracketed):
        print(f"model: block {name} at {value * 1e3:+.2f} mV{'' if crossed else ', never bracketed'}", file=sys.stderr)
    points, alphas, integration = read_block(raw.read(folder / "block.raw"), bracketed, plan, expected, vdd)

    # input-referred noise sigma of each channel: kT/C and the integrated preamp noise
    ktc, white = read_noise(logs["noise"])
    sigmas = np.sqrt(ktc ** 2 + white ** 2 / (2 * integration)) / alphas

    # fit and write the model's parameters
    # A channel with no decision times takes the mean fit of the others.
    if not np.any(bracketed):
        raise spice.SimulationError("no channel's block search bracketed its threshold")
    table = np.array(points)
    fits = np.array([model.fit_decision(table[table[:, 0] == channel, 1], table[table[:, 0] == channel, 2])
                     if bracketed[channel] else (np.nan, np.nan) for channel in range(6)])
    fits[~bracketed] = np.mean(fits[bracketed], axis=0)
    t0s, taus = fits.T
    model.write_parameters(folder / "parameters.txt", found - spice.IDEAL, sigmas, t0s, taus,
                           comments=[f"written by benches/model.py at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}",
                                     "offset from a search on the six-channel fixture, sigma from .noise of the "
                                     "sampling network and the preamp, t0 and tau from decisions at 1 and 10 mV"])
    (folder / "decisions.csv").write_text("channel,overdrive_mv,delay_ns\n" + "".join(
        f"{int(channel)},{overdrive * 1e3:.3f},{value:.4f}\n" for channel, overdrive, value in points))

    # the model's record runs while the whole circuit is searched
    record = start_record(folder)
    try:
        whole, whole_crossed, seconds = whole_search(found)
    except BaseException:
        record.kill()
        raise
    print(f"model: whole-circuit search took {seconds:.0f} s of CPU", file=sys.stderr)
    output = record.communicate()[0]
    (folder / "record.log").write_text(output)
    if record.returncode != 0:
        raise spice.SimulationError(f"the model's record failed (exit {record.returncode}); see {folder / 'record.log'}")
    counts, samples, amplitude = model.read_record(output)
    thresholds = model.code_density(counts, amplitude)

    # figures
    for channel, name in enumerate(spice.THRESHOLD_NAMES):
        print(f"model: {name} block {found[channel] * 1e3:+.2f}, whole circuit {whole[channel] * 1e3:+.2f}, "
              f"model {thresholds[channel] * 1e3:+.2f} mV", file=sys.stderr)
        print(f"offset_{name}_mv = {(found[channel] - spice.IDEAL[channel]) * 1e3:.3f}")
        print(f"sigma_{name}_mv = {sigmas[channel] * 1e3:.3f}")
        print(f"t0_{name}_ns = {t0s[channel]:.3f}")
        print(f"tau_{name}_ns = {taus[channel]:.4f}")
        print(f"model_threshold_{name}_mv = {thresholds[channel] * 1e3:.3f}")
        print(f"circuit_threshold_{name}_mv = {whole[channel] * 1e3:.3f}")
    print(f"alpha = {np.mean(alphas):.4f}")
    print(f"t_int_ns = {np.mean(integration) * 1e9:.4f}")
    channel, gap = model.worst_gap(thresholds, whole)
    print(f"threshold_gap_mv = {abs(gap) * 1e3:.3f}")
    print(f"gap_channel = {channel}")
    channel, error = model.worst_gap(thresholds, spice.IDEAL)
    print(f"histogram_error_mv = {abs(error) * 1e3:.3f}")
    print(f"histogram_channel = {channel}")
    print(f"record_samples = {samples}")
    print(f"uncrossed = {int(np.sum(~bracketed) + np.sum(~whole_crossed))}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, subprocess.CalledProcessError, OSError) as failure:
        sys.exit(f"model: {failure}")
