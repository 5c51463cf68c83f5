"""Comparator thresholds from input sweeps"""

import math
from dataclasses import dataclass

import numpy as np

__all__ = ["Crossing", "code_reversals", "find", "worst_error"]


@dataclass
class Crossing:
    value: float
    crossed: bool
    direction: str
    nonmonotonic: int


def _direction(inputs):
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) < 2:
        raise ValueError("a sweep needs a 1-D input of at least two points")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("sweep input holds nan or inf")
    steps = np.diff(inputs)
    if np.all(steps > 0):
        return inputs, "up"
    if np.all(steps < 0):
        return inputs, "down"
    raise ValueError("sweep input is neither strictly ascending "
                     "nor strictly descending")


def _levels(values, length, low, high, what):
    values = np.asarray(values)
    if values.shape != (length,):
        raise ValueError(f"{what} must have one value per input, "
                         f"got shape {values.shape} for {length} inputs")
    if not np.all(np.isfinite(values.astype(float))):
        raise ValueError(f"{what} hold nan or inf")
    if np.any(values != np.round(values)) or np.any(values < low) \
            or np.any(values > high):
        raise ValueError(f"{what} must be integers from {low} to {high}")
    return values.astype(int)


def find(inputs, bits, step):
    """Threshold of one monotonic sweep of the input."""
    inputs, direction = _direction(inputs)
    bits = _levels(bits, len(inputs), 0, 1, "bits")
    if not step > 0:
        raise ValueError(f"step must be positive, got {step}")

    # name the bits before and after the threshold
    before, after = (0, 1) if direction == "up" else (1, 0)
    sign = 1 if direction == "up" else -1
    forward = np.flatnonzero((bits[:-1] == before) & (bits[1:] == after))
    backward = np.count_nonzero((bits[:-1] == after) & (bits[1:] == before))

    if len(forward):
        first = forward[0]
        value = 0.5 * (inputs[first] + inputs[first + 1])
        return Crossing(float(value), True, direction, int(backward))

    # report a missed threshold one step beyond the window, on the side
    # that the last bit points to
    if bits[-1] == before:
        value = inputs[-1] + sign * step
    else:
        value = inputs[0] - sign * step
    return Crossing(float(value), False, direction, int(backward))


def worst_error(found, ideal):
    """Name and signed error (found - ideal) of the largest error."""
    if not ideal:
        raise ValueError("no ideal thresholds given")
    worst_name, worst_value = None, None
    for name, target in ideal.items():
        if name not in found:
            raise ValueError(f"no threshold found for {name!r}")
        value = found[name]
        if value is None or math.isnan(value) or math.isnan(target):
            raise ValueError(f"threshold of {name!r} is nan")
        error = float(value) - float(target)
        if worst_value is None or abs(error) > abs(worst_value):
            worst_name, worst_value = name, error
    return worst_name, worst_value


def code_reversals(inputs, codes):
    """Steps where the stage code moves against the sweep."""
    inputs, direction = _direction(inputs)
    codes = _levels(codes, len(inputs), 0, 6, "codes")
    steps = np.diff(codes)
    if direction == "up":
        return int(np.count_nonzero(steps < 0))
    return int(np.count_nonzero(steps > 0))
