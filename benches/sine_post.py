"""Code errors and input charge of the sine bench."""

import os
import sys
from pathlib import Path

import numpy as np

from meldflash import edges, raw, sine

DISCARDED = 2
CONVERSIONS = 64
VALID = 0.1
SAMPLING_WINDOW = 2e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    plot = raw.read(folder / "sine.raw")
    time = plot.time

    # find the clock edges of the judged conversions
    falling = edges.crossings(time, plot["clk"], vdd / 2, "falling")
    rising = edges.crossings(time, plot["clk"], vdd / 2, "rising")
    falling = falling[DISCARDED:DISCARDED + CONVERSIONS]
    if len(falling) != CONVERSIONS:
        sys.exit(f"sine: {len(falling)} sampling edges after the first {DISCARDED}, not {CONVERSIONS}")
    ends = edges.following(falling, rising, 60e-9)
    starts = rising[rising < falling[0]]
    if not len(starts):
        sys.exit("sine: no sampling phase before the first judged conversion")

    # sample the pins where the top plates let go, when p1e falls
    try:
        instants = edges.following(falling, edges.crossings(time, plot["xflash.p1e"], vdd / 2, "falling"),
                                   SAMPLING_WINDOW)
    except ValueError as failure:
        sys.exit(f"sine: p1e: {failure}")
    vin = edges.value_at(time, plot["vinp"] - plot["vinn"], instants)
    lag = (instants - falling) * 1e9
    print(f"sine: p1e falls {lag.min():.3f} to {lag.max():.3f} ns after clk", file=sys.stderr)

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

    # charge that each input pin gives the sub-ADC in every sampling and conversion period
    for pin in ("vinp", "vinn"):
        charge = sine.charges(time, plot[f"i({pin}_meter)"], np.append(starts[-1], ends)) * 1e12
        print(f"{pin}_charge_pc = {np.mean(np.abs(charge)):.4f}")
        print(f"{pin}_charge_peak_pc = {np.max(np.abs(charge)):.4f}")


if __name__ == "__main__":
    main()
