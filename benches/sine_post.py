"""Code errors of the sine bench."""

import os
import sys
from pathlib import Path

import numpy as np

from meldflash import edges, raw, sine

DISCARDED = 2
CONVERSIONS = 64
VALID = 0.1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    plot = raw.read(folder / "sine.raw")
    time = plot.time

    # find the sampling edges
    falling = edges.crossings(time, plot["clk"], vdd / 2, "falling")
    rising = edges.crossings(time, plot["clk"], vdd / 2, "rising")
    falling = falling[DISCARDED:DISCARDED + CONVERSIONS]
    if len(falling) != CONVERSIONS:
        sys.exit(f"sine: {len(falling)} sampling edges after the first {DISCARDED}, not {CONVERSIONS}")
    ends = np.array([rising[rising > edge][0] if np.any(rising > edge) else np.nan for edge in falling])
    if np.isnan(ends).any():
        sys.exit("sine: the run ends before the last conversion is complete")

    # input at the pins when sampling ends
    vin = edges.value_at(time, plot["vinp"] - plot["vinn"], falling)

    # read d just before clk rises again; a level between the margins is a wrong code
    read = ends - 1e-9
    levels = np.stack([edges.value_at(time, plot[f"d{k}"], read) for k in range(6)], axis=1)
    high, low = levels > (1 - VALID) * vdd, levels < VALID * vdd
    codes = np.where((high | low).all(axis=1), high.sum(axis=1), -1)

    errors, judged = sine.judge(vin, codes)
    print(f"sine: {CONVERSIONS} conversions, {judged} judged, {errors} wrong", file=sys.stderr)
    for index in np.flatnonzero(codes != sine.ideal_code(vin)):
        print(f"sine: conversion {index + DISCARDED} at {falling[index] * 1e9:.2f} ns: vin {vin[index] * 1e3:+.1f} mV, "
              f"code {codes[index]}, ideal {sine.ideal_code(vin[index])}", file=sys.stderr)
    print(f"code_errors = {errors}")
    print(f"judged = {judged}")
    print(f"invalid_levels = {int((codes < 0).sum())}")


if __name__ == "__main__":
    main()
