"""Model parameters from block runs, and thresholds from a model record"""

import re

import numpy as np

__all__ = ["code_density", "fit_decision", "read_parameters", "read_record", "search_result", "worst_gap",
           "write_parameters"]

CODES = 7
CHANNELS = 6
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def code_density(counts, amplitude):
    """Thresholds of a sine record from the count of each code, by the arcsine density.

    The input is a full-scale sine of the given peak amplitude, with every sample at its
    own phase. Threshold k lies between code k and code k + 1.
    """
    counts = np.asarray(counts)
    if counts.ndim != 1 or len(counts) < 2:
        raise ValueError(f"counts must be 1-D with at least two codes, got shape {counts.shape}")
    if not np.issubdtype(counts.dtype, np.integer) or np.any(counts < 0):
        raise ValueError("counts must be non-negative integers")
    if not amplitude > 0:
        raise ValueError(f"amplitude must be positive, got {amplitude}")
    total = counts.sum()
    if total == 0:
        raise ValueError("the record holds no samples")

    # the share of samples below a threshold is its phase over pi
    below = np.cumsum(counts)[:-1] / total
    return -amplitude * np.cos(np.pi * below)


def fit_decision(overdrives, delays):
    """t0 and tau of delay = t0 + tau * ln(1 V / |overdrive|), least squares.

    Overdrives are in volts and delays in any time unit, which t0 and tau keep.
    """
    overdrives = np.abs(np.asarray(overdrives, dtype=float))
    delays = np.asarray(delays, dtype=float)
    if overdrives.ndim != 1 or overdrives.shape != delays.shape:
        raise ValueError(f"overdrives and delays must be 1-D of equal length, "
                         f"got {overdrives.shape} and {delays.shape}")
    if not (np.all(np.isfinite(overdrives)) and np.all(np.isfinite(delays))):
        raise ValueError("overdrives or delays hold nan or inf")
    if np.any(overdrives == 0):
        raise ValueError("an overdrive of zero has no decision time")
    if len(np.unique(overdrives)) < 2:
        raise ValueError("the fit needs at least two distinct overdrives")

    logs = np.log(1.0 / overdrives)
    tau, t0 = np.polyfit(logs, delays, 1)
    if not tau > 0:
        raise ValueError(f"the decision time does not grow as the overdrive falls (tau = {tau:.4g})")
    return float(t0), float(tau)


def search_result(middle, step, seen_low, seen_high, centre, window):
    """Thresholds of binary searches, and whether each bracketed its own.

    A search that never saw one of the two decisions reports one step beyond its window's
    edge on the side it never reached, so the row that it serves fails.
    """
    middle, step, centre = (np.asarray(value, dtype=float) for value in (middle, step, centre))
    seen_low, seen_high = np.asarray(seen_low) > 0, np.asarray(seen_high) > 0
    found = np.where(seen_high, middle, centre + window + step)
    found = np.where(seen_low, found, centre - window - step)
    return found, seen_low & seen_high


def worst_gap(found, reference):
    """Index and signed value of the largest gap between two sets of thresholds."""
    found = np.asarray(found, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if found.ndim != 1 or found.shape != reference.shape or not len(found):
        raise ValueError(f"thresholds must be 1-D of equal length, got {found.shape} and {reference.shape}")
    if not (np.all(np.isfinite(found)) and np.all(np.isfinite(reference))):
        raise ValueError("thresholds hold nan or inf")
    gaps = found - reference
    index = int(np.argmax(np.abs(gaps)))
    return index, float(gaps[index])


def read_record(text):
    """Code counts, sample count and amplitude from the log of the model's sine record."""
    values = {}
    for line in text.splitlines():
        found = LINE.match(line)
        if found:
            values[found[1]] = found[2]
    try:
        counts = np.array([int(values[f"code{code}"]) for code in range(CODES)])
        samples = int(values["samples"])
        amplitude = float(values["amplitude_v"])
    except KeyError as missing:
        raise ValueError(f"the record prints no {missing}") from None
    except ValueError as garbled:
        raise ValueError(f"the record holds a garbled figure: {garbled}") from None
    if counts.sum() != samples:
        raise ValueError(f"the record's codes count {counts.sum()} samples, not {samples}")
    return counts, samples, amplitude


def write_parameters(path, offsets, sigmas, t0s, taus, comments=()):
    """The model's parameter file: comment lines, then one channel a line."""
    rows = np.column_stack([offsets, sigmas, t0s, taus]).astype(float)
    if rows.shape != (CHANNELS, 4) or not np.all(np.isfinite(rows)):
        raise ValueError(f"parameters must be finite, six channels of four, got shape {rows.shape}")
    lines = [f"# {comment}" for comment in comments] + ["# offset_v sigma_v t0_ns tau_ns"]
    lines += [f"{offset:.6e} {sigma:.6e} {t0:.6f} {tau:.6f}" for offset, sigma, t0, tau in rows]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Offsets, sigmas, t0 and tau of the six channels, as rows of four."""
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise ValueError(f"{path}: garbled line {line!r}") from None
    rows = np.array(rows)
    if rows.shape != (CHANNELS, 4):
        raise ValueError(f"{path}: expected six lines of four numbers, got shape {rows.shape}")
    return rows
