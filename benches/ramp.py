"""Whole-circuit thresholds from a coarse and a fine staircase."""

import sys

import numpy as np

from meldflash import spice, threshold

COARSE_STEP = 6e-3
COARSE_SPAN = 30e-3
FINE_STEP = 0.5e-3
FINE_SPAN = 4e-3
RETURN_SPAN = 2e-3


def sweep(center, span, step):
    count = int(round(2 * span / step)) + 1
    return center - span + step * np.arange(count)


def convert(name, inputs, vdd):
    """Convert every input once, after one dummy conversion at the first, and return the bits."""
    values = np.concatenate([inputs[:1], inputs])
    deck = (spice.head(f"meldflash ramp, {name}") + spice.staircase(values, name)
            + ".save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)\n" + spice.transient(len(values))
            + f".control\nrun\nwrite {name}.raw\n.endc\n.end\n")
    plot, seconds = spice.run(name, deck)
    print(f"{name}_cpu_s_per_conversion = {seconds / len(values):.2f}")
    return spice.decisions(plot, len(values), vdd)[1:]


def read_sweeps(windows, bits, step):
    """Each channel's crossing in its own window, and the code steps against every sweep."""
    found, reversals, start = [], 0, 0
    for channel, window in enumerate(windows):
        rows = bits[start:start + len(window)]
        start += len(window)
        found.append(threshold.find(window, rows[:, channel], step))
        reversals += threshold.code_reversals(window, rows.sum(axis=1))
    return found, reversals


def main():
    vdd = spice.corner()[3]

    # coarse: 6 mV steps over 60 mV around every ideal threshold, upward
    windows = [sweep(center, COARSE_SPAN, COARSE_STEP) for center in spice.IDEAL]
    coarse, reversals = read_sweeps(windows, convert("coarse", np.concatenate(windows), vdd), COARSE_STEP)
    for name, found in zip(spice.THRESHOLD_NAMES, coarse):
        print(f"ramp: coarse {name} at {found.value * 1e3:+.1f} mV", file=sys.stderr)

    # fine, upward: 0.5 mV steps over 8 mV around each coarse crossing
    windows = [sweep(found.value, FINE_SPAN, FINE_STEP) for found in coarse]
    up, count = read_sweeps(windows, convert("fine_up", np.concatenate(windows), vdd), FINE_STEP)
    reversals += count

    # fine, downward: 0.5 mV steps over 4 mV around each upward crossing, on the upward
    # pass's grid, which holds any hysteresis up to 2 mV and reports more as a miss
    windows = [sweep(found.value + FINE_STEP / 2, RETURN_SPAN, FINE_STEP)[::-1] for found in up]
    down, count = read_sweeps(windows, convert("fine_down", np.concatenate(windows), vdd), FINE_STEP)
    reversals += count
    found = [(rising.value + falling.value) / 2 for rising, falling in zip(up, down)]
    hysteresis = [rising.value - falling.value for rising, falling in zip(up, down)]
    for name, rising, falling in zip(spice.THRESHOLD_NAMES, up, down):
        print(f"ramp: {name} up {rising.value * 1e3:+.2f} mV, down {falling.value * 1e3:+.2f} mV", file=sys.stderr)

    # figures
    ideal = dict(zip(spice.THRESHOLD_NAMES, spice.IDEAL))
    name, error = threshold.worst_error(dict(zip(spice.THRESHOLD_NAMES, found)), ideal)
    for channel, value in enumerate(found):
        print(f"threshold_{spice.THRESHOLD_NAMES[channel]}_mv = {value * 1e3:.3f}")
    print(f"threshold_error_mv = {abs(error) * 1e3:.3f}")
    print(f"worst_channel = {spice.THRESHOLD_NAMES.index(name)}")
    print(f"hysteresis_mv = {max(abs(value) for value in hysteresis) * 1e3:.3f}")
    print(f"nonmonotonic_steps = {reversals}")

    # The fine windows are narrower than the threshold limit, so a sweep that never
    # crosses is counted here, and its own row fails, whatever the threshold figures say.
    print(f"uncrossed = {sum(not found.crossed for found in coarse + up + down)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        sys.exit(f"ramp: {failure}")
