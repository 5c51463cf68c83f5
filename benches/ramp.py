"""Whole-circuit thresholds from a six-channel search and fine staircases."""

import sys

import numpy as np

from meldflash import spice, threshold

FINE_STEP = 0.5e-3
# The whole circuit's crossings lay within 1.25 mV of the six-channel search's at every
# corner (clean-clone CI run of 744f9e1), so the upward window spans +/-2 mV.
FINE_SPAN = 2e-3
RETURN_SPAN = 2e-3

# channels that share one whole-circuit run: three runs go side by side, which cuts the
# bench's serial path to a third and leaves its CPU time as it was
GROUPS = ((0, 1), (2, 3), (4, 5))


def sweep(center, span, step):
    count = int(round(2 * span / step)) + 1
    return center - span + step * np.arange(count)


def convert(name, windows, vdd):
    """Convert every channel's window, each group of channels in a whole-circuit run of its
    own, the runs side by side, and return each window's bits, one row a conversion.

    Every run starts with one dummy conversion at its first input.
    """
    decks = {}
    for group in GROUPS:
        inputs = np.concatenate([windows[channel] for channel in group])
        values = np.concatenate([inputs[:1], inputs])
        run = f"{name}_{group[0]}{group[1]}"
        decks[run] = (spice.head(f"meldflash ramp, {run}") + spice.staircase(values, run)
                      + ".save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)\n" + spice.transient(len(values))
                      + f".control\nrun\nwrite {run}.raw\n.endc\n.end\n")
    plots, seconds = spice.run_together(decks)
    conversions = sum(len(window) for window in windows) + len(GROUPS)
    print(f"{name}_cpu_s_per_conversion = {seconds / conversions:.2f}")

    rows = {}
    for group, (run, plot) in zip(GROUPS, plots.items()):
        bits = spice.decisions(plot, 1 + sum(len(windows[channel]) for channel in group), vdd)[1:]
        for channel in group:
            rows[channel], bits = bits[:len(windows[channel])], bits[len(windows[channel]):]
    return [rows[channel] for channel in range(len(windows))]


def record(table, name, windows, rows):
    """Add each channel's own bit at every input of its window to the transfer table."""
    for channel, (window, bits) in enumerate(zip(windows, rows)):
        table.extend(f"{name},{channel},{value * 1e3:.3f},{bit}" for value, bit in zip(window, bits[:, channel]))


def read_sweeps(windows, rows, step):
    """Each channel's crossing in its own window, and the code steps against every sweep."""
    found, reversals = [], 0
    for channel, (window, bits) in enumerate(zip(windows, rows)):
        found.append(threshold.find(window, bits[:, channel], step))
        reversals += threshold.code_reversals(window, bits.sum(axis=1))
    return found, reversals


def main():
    vdd = spice.corner()[3]

    # coarse: each channel's threshold from a binary search over +/-40 mV on the six-channel
    # fixture, where every channel has its own input
    coarse, bracketed = spice.search("coarse")
    for name, found, crossed in zip(spice.THRESHOLD_NAMES, coarse, bracketed):
        print(f"ramp: coarse {name} at {found * 1e3:+.2f} mV{'' if crossed else ', never bracketed'}", file=sys.stderr)

    # fine, upward: 0.5 mV steps over 4 mV around each coarse threshold, on the whole circuit
    table = ["pass,channel,input_mv,d"]
    windows = [sweep(found, FINE_SPAN, FINE_STEP) for found in coarse]
    rows = convert("fine_up", windows, vdd)
    record(table, "fine_up", windows, rows)
    up, reversals = read_sweeps(windows, rows, FINE_STEP)

    # fine, downward: 0.5 mV steps over 4 mV around each upward crossing, on the upward
    # pass's grid, which holds any hysteresis up to 2 mV and reports more as a miss
    windows = [sweep(found.value + FINE_STEP / 2, RETURN_SPAN, FINE_STEP)[::-1] for found in up]
    rows = convert("fine_down", windows, vdd)
    record(table, "fine_down", windows, rows)
    down, count = read_sweeps(windows, rows, FINE_STEP)
    reversals += count

    # the datasheet's transfer plot reads each channel's bits
    (spice.corner()[0] / "transfer.csv").write_text("\n".join(table) + "\n")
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

    # The fine windows are narrower than the threshold limit, so a search or a sweep that
    # never crosses is counted here, and its own row fails, whatever the threshold figures say.
    print(f"uncrossed = {int(np.sum(~bracketed)) + sum(not found.crossed for found in up + down)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        sys.exit(f"ramp: {failure}")
