"""Whole-circuit thresholds from a coarse and a fine staircase."""

import sys

import numpy as np

from meldflash import spice, threshold

COARSE_STEP = 6e-3
COARSE_SPAN = 36e-3
FINE_STEP = 0.5e-3
FINE_SPAN = 4e-3


def sweep(center, span, step):
    count = int(round(2 * span / step)) + 1
    return center - span + step * np.arange(count)


def convert(name, inputs, vdd, guard):
    """Convert every input once, after one dummy conversion at the first, and return the bits."""
    values = np.concatenate([inputs[:1], inputs])
    deck = (spice.head(f"meldflash ramp, {name}", guard) + spice.staircase(values, name)
            + ".save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)\n" + spice.transient(len(values))
            + f".control\nrun\nwrite {name}.raw\n.endc\n.end\n")
    plot = spice.run(name, deck)
    return spice.decisions(plot, len(values), vdd)[1:]


def main():
    vdd = spice.corner()[3]
    reversals = 0

    # coarse: 6 mV steps over 72 mV around every ideal threshold, upward; a 6 mV step
    # needs no time-step guard
    windows = [sweep(center, COARSE_SPAN, COARSE_STEP) for center in spice.IDEAL]
    bits = convert("coarse", np.concatenate(windows), vdd, guard=False)
    coarse = []
    for channel, window in enumerate(windows):
        rows = bits[channel * len(window):(channel + 1) * len(window)]
        coarse.append(threshold.find(window, rows[:, channel], COARSE_STEP))
        reversals += threshold.code_reversals(window, rows.sum(axis=1))
        print(f"ramp: coarse {spice.THRESHOLD_NAMES[channel]} at {coarse[-1].value * 1e3:+.1f} mV", file=sys.stderr)

    # fine: 0.5 mV steps over 8 mV around each coarse crossing, upward then downward
    fine_windows = []
    for found in coarse:
        up = sweep(found.value, FINE_SPAN, FINE_STEP)
        fine_windows += [up, up[::-1]]
    bits = convert("fine", np.concatenate(fine_windows), vdd, guard=True)
    start, hysteresis, found = 0, [], []
    for channel in range(6):
        pair = []
        for window in fine_windows[2 * channel:2 * channel + 2]:
            rows = bits[start:start + len(window)]
            start += len(window)
            pair.append(threshold.find(window, rows[:, channel], FINE_STEP))
            reversals += threshold.code_reversals(window, rows.sum(axis=1))
        up, down = pair
        found.append((up.value + down.value) / 2)
        hysteresis.append(up.value - down.value)
        print(f"ramp: {spice.THRESHOLD_NAMES[channel]} up {up.value * 1e3:+.2f} mV, down {down.value * 1e3:+.2f} mV", file=sys.stderr)

    # figures
    ideal = dict(zip(spice.THRESHOLD_NAMES, spice.IDEAL))
    name, error = threshold.worst_error(dict(zip(spice.THRESHOLD_NAMES, found)), ideal)
    for channel, value in enumerate(found):
        print(f"threshold_{spice.THRESHOLD_NAMES[channel]}_mv = {value * 1e3:.3f}")
    print(f"threshold_error_mv = {abs(error) * 1e3:.3f}")
    print(f"worst_channel = {spice.THRESHOLD_NAMES.index(name)}")
    print(f"hysteresis_mv = {max(abs(value) for value in hysteresis) * 1e3:.3f}")
    print(f"nonmonotonic_steps = {reversals}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        sys.exit(f"ramp: {failure}")
