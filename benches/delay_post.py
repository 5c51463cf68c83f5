"""Decision times and junction currents of the delay bench."""

import os
import sys
from pathlib import Path

import numpy as np

from meldflash import delay, edges, raw

NAMES = ("m375", "m225", "m75", "p75", "p225", "p375")
FULL_SCALE_EDGE = 200.05e-9
TIMED_EDGE = 300.05e-9
SETTLING = 10e-9


def settled_currents(plot, vdd):
    """Mean reference and input-pin currents, in uA, from 10 ns after the full-scale
    conversion's sampling edge until clk rises."""
    time = plot.time
    falling = edges.crossings(time, plot["clk"], vdd / 2, "falling")
    rising = edges.crossings(time, plot["clk"], vdd / 2, "rising")
    start = falling[np.argmin(np.abs(falling - FULL_SCALE_EDGE))]
    if abs(start - FULL_SCALE_EDGE) > 1e-9:
        raise ValueError(f"no sampling edge near {FULL_SCALE_EDGE * 1e9:.2f} ns")
    stop = edges.following([start], rising, 60e-9)[0]
    inside = (time >= start + SETTLING) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the settled conversion phase holds fewer than two time points")
    names = ["vrefp", "vrefn"] + [f"v.xin{k}.vmeter{side}" for k in range(6) for side in "pn"]
    span = time[inside][-1] - time[inside][0]
    return {name: np.trapezoid(plot[f"i({name})"][inside], time[inside]) / span * 1e6 for name in names}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    found, currents = {}, {}
    for run, expected, full_scale in (("rise", 1, "-600mv"), ("fall", 0, "+600mv")):
        plot = raw.read(folder / f"delay_{run}.raw")
        for channel, name in enumerate(NAMES):
            value = delay.decision_delay(plot.time, plot["clk"], plot[f"d{channel}"], vdd, TIMED_EDGE, expected)
            found[f"{name}_{run}"] = value
            print(f"delay_{name}_{run}_ns = {value:.4f}")
        try:
            for name, value in settled_currents(plot, vdd).items():
                currents[f"{name} at {full_scale}"] = value
        except ValueError as failure:
            sys.exit(f"delay: {run}: {failure}")
    name, worst = delay.worst(found)
    print(f"delay: worst of {len(found)} is {name}", file=sys.stderr)
    print(f"delay_ns = {worst:.4f}")

    # no junction conducts while converting: every reference and pin current stays at leakage
    for name, value in currents.items():
        print(f"delay: {name}: {value:+.4f} uA", file=sys.stderr)
    name = max(currents, key=lambda key: abs(currents[key]))
    print(f"delay: largest settled current is {name}", file=sys.stderr)
    print(f"junction_ua = {abs(currents[name]):.5f}")


if __name__ == "__main__":
    main()
