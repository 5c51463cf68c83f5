"""Code errors and input charge of the sine bench."""

import os
import sys
from pathlib import Path

import numpy as np

from meldflash import raw, register, sine

REGISTER_READ = 40e-9
PERIOD = 100e-9
POWER_START = 350e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    plot = raw.read(folder / "sine.raw")
    time = plot.time

    # judged conversions: input when gt falls, thermometer before clk rises
    try:
        found = sine.conversions(plot, vdd)
    except ValueError as failure:
        sys.exit(f"sine: {failure}")
    falling, ends, vin, codes = found.falling, found.ends, found.vin, found.codes
    lag = (found.instants - falling) * 1e9
    print(f"sine: gt falls {lag.min():.3f} to {lag.max():.3f} ns after clk", file=sys.stderr)

    # read the code that the encoder registered on the clk rise ending each conversion,
    # 10 ns before the next sampling edge
    try:
        bits = [plot[f"code{bit}"] for bit in (2, 1, 0)]
        registered = register.read_codes(time, bits, ends + REGISTER_READ, vdd, sine.VALID)
    except (KeyError, ValueError) as failure:
        sys.exit(f"sine: registered code: {failure}")

    # judge both, and count a conversion once when either code is wrong
    thermometer_errors, judged = sine.judge(vin, codes)
    register_errors, _ = sine.judge(vin, registered)
    either = np.where(registered == codes, codes, register.INVALID)
    errors, _ = sine.judge(vin, either)
    print(f"sine: {len(codes)} conversions, {judged} judged, {errors} wrong", file=sys.stderr)
    ideal = sine.ideal_code(vin)
    for index in np.flatnonzero((codes != ideal) | (registered != ideal)):
        print(f"sine: conversion {index + sine.DISCARDED} at {falling[index] * 1e9:.2f} ns: vin {vin[index] * 1e3:+.1f} mV, "
              f"code {codes[index]}, registered {registered[index]}, ideal {ideal[index]}", file=sys.stderr)
    print(f"code_errors = {errors}")
    print(f"thermometer_errors = {thermometer_errors}")
    print(f"register_errors = {register_errors}")
    print(f"judged = {judged}")
    print(f"invalid_levels = {int((codes < 0).sum())}")
    print(f"invalid_registered = {int((registered < 0).sum())}")

    # Supply power and reference charge over the 64 judged conversions, by the trapezoid
    # rule. ngspice's meas integ switches to Simpson's rule wherever two steps are equal,
    # which moved the power by 0.85 % when the time points moved by 2 %.
    window = np.array([POWER_START, POWER_START + len(codes) * PERIOD])
    supply = plot["vdd"][-1]
    supply_charge = sine.charges(time, plot["i(vdd)"], window)[0]
    print(f"power_uw = {-supply_charge / (len(codes) * PERIOD) * supply * 1e6:.3f}")
    for reference in ("vrefp", "vrefn"):
        charge = sine.charges(time, plot[f"i({reference})"], window)[0]
        print(f"{reference}_charge_pc = {-charge / len(codes) * 1e12:.5f}")

    # charge that each input pin gives the sub-ADC in every sampling and conversion period
    for pin in ("vinp", "vinn"):
        charge = sine.charges(time, plot[f"i({pin}_meter)"], np.append(found.starts[-1], ends)) * 1e12
        print(f"{pin}_charge_pc = {np.mean(np.abs(charge)):.4f}")
        print(f"{pin}_charge_peak_pc = {np.max(np.abs(charge)):.4f}")


if __name__ == "__main__":
    main()
