"""Sine conversion checks"""

from dataclasses import dataclass

import numpy as np

from meldflash import edges

__all__ = ["Conversions", "THRESHOLDS", "charges", "conversions", "ideal_code", "judge", "stage_code", "tone"]

THRESHOLDS = (-0.375, -0.225, -0.075, 0.075, 0.225, 0.375)
DISCARDED = 2
CONVERSIONS = 64
VALID = 0.1
SAMPLING_WINDOW = 2e-9
CONVERSION_WINDOW = 60e-9
INVALID = edges.UNDECIDED


@dataclass
class Conversions:
    falling: np.ndarray
    ends: np.ndarray
    starts: np.ndarray
    instants: np.ndarray
    vin: np.ndarray
    codes: np.ndarray


def conversions(plot, vdd, discarded=DISCARDED, count=CONVERSIONS):
    """The sine bench's judged conversions in a whole-circuit plot.

    Each conversion's input is taken when the boosted top-plate line gt falls through vdd,
    about where the top-plate switches let go (vcm plus their threshold), and its thermometer
    1 ns before clk rises again; a d between the margins makes the code INVALID.
    """
    time = plot.time

    # find the clock edges of the judged conversions
    falling = edges.crossings(time, plot["clk"], vdd / 2, "falling")
    rising = edges.crossings(time, plot["clk"], vdd / 2, "rising")
    falling = falling[discarded:discarded + count]
    if len(falling) != count:
        raise ValueError(f"{len(falling)} sampling edges after the first {discarded}, not {count}")
    ends = edges.following(falling, rising, CONVERSION_WINDOW)
    starts = rising[rising < falling[0]]
    if not len(starts):
        raise ValueError("no sampling phase before the first judged conversion")

    # sample the pins when gt falls, and read d just before clk rises again
    instants = edges.following(falling, edges.crossings(time, plot["xflash.gt"], vdd, "falling"),
                               SAMPLING_WINDOW)
    vin = edges.value_at(time, plot["vinp"] - plot["vinn"], instants)
    found = edges.levels(time, [plot[f"d{k}"] for k in range(len(THRESHOLDS))], ends - 1e-9, vdd, VALID)
    codes = np.where((found != edges.UNDECIDED).all(axis=1), found.sum(axis=1), INVALID)
    return Conversions(falling, ends, starts, instants, vin, codes)


def ideal_code(vin, thresholds=THRESHOLDS):
    """Number of thresholds below vin."""
    levels = np.asarray(thresholds, dtype=float)
    values = np.asarray(vin, dtype=float)
    if np.any(np.isnan(values)):
        raise ValueError("vin holds nan")
    codes = np.sum(values[..., np.newaxis] > levels, axis=-1)
    if codes.ndim == 0:
        return int(codes)
    return codes


def judge(vin, codes, guard=0.030, thresholds=THRESHOLDS):
    """Count wrong codes among conversions clear of every threshold."""
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if vin.ndim != 1 or vin.shape != codes.shape:
        raise ValueError(f"vin and codes must be 1-D of equal length, "
                         f"got {vin.shape} and {codes.shape}")
    if np.any(np.isnan(vin)) or np.any(np.isnan(codes)):
        raise ValueError("vin or codes hold nan")
    if not guard >= 0:
        raise ValueError(f"guard must not be negative, got {guard}")

    # judge only conversions outside every guard band
    levels = np.asarray(thresholds, dtype=float)
    distance = np.abs(vin[:, np.newaxis] - levels)
    judged = np.all(distance > guard, axis=1)
    wrong = codes != ideal_code(vin, thresholds)
    return int(np.count_nonzero(judged & wrong)), int(np.count_nonzero(judged))


def stage_code(bits):
    """Thermometer bits, one row per conversion, summed to codes."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != len(THRESHOLDS):
        raise ValueError(f"bits must be shaped (conversions, "
                         f"{len(THRESHOLDS)}), got {bits.shape}")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(int).sum(axis=1)


def tone(time, amplitude, frequency, phase):
    """Sine of the given amplitude, frequency (Hz) and phase (rad)."""
    time = np.asarray(time, dtype=float)
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def charges(time, current, bounds):
    """Charge of current between each pair of successive bounds, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise ValueError(f"time and current must be 1-D of equal length, "
                         f"got {time.shape} and {current.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time or current holds nan or inf")
    if len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("bounds must be at least two increasing instants")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("bounds lie outside the trace")

    # integrate up to every sample and every bound, then difference at the bounds
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    running = np.concatenate([[0.0], np.cumsum(steps)])
    index = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, len(time) - 2)
    fraction = bounds - time[index]
    slope = (current[index + 1] - current[index]) / (time[index + 1] - time[index])
    at_bounds = running[index] + fraction * (current[index] + fraction * slope / 2)
    return np.diff(at_bounds)
