"""Level crossings and sampled logic"""

import numpy as np

from meldflash.errors import DecisionError

__all__ = ["DecisionError", "UNDECIDED", "bits_at", "crossings", "following", "levels", "value_at"]

DIRECTIONS = ("rising", "falling", "both")
UNDECIDED = -1


def _trace(time, trace):
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.ndim != 1 or time.shape != trace.shape:
        raise ValueError(f"time and trace must be 1-D of equal length, "
                         f"got {time.shape} and {trace.shape}")
    if len(time) < 2:
        raise ValueError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(trace))):
        raise ValueError("time or trace holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, trace


def crossings(time, trace, level, direction):
    """Times where trace crosses level, linearly interpolated."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, "
                         f"got {direction!r}")
    time, trace = _trace(time, trace)

    # count a sample on the level as above it, so a touch from below
    # gives a rising and a falling crossing at one instant
    above = trace >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rising":
        change = change[above[change + 1]]
    elif direction == "falling":
        change = change[~above[change + 1]]

    # interpolate between the two samples around each change
    start, stop = trace[change], trace[change + 1]
    fraction = (level - start) / (stop - start)
    return time[change] + fraction * (time[change + 1] - time[change])


def value_at(time, trace, instants):
    """Trace linearly interpolated at the given instants."""
    time, trace = _trace(time, trace)
    instants = np.asarray(instants, dtype=float)
    if np.any(~np.isfinite(instants)):
        raise ValueError("instants hold nan or inf")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise ValueError(f"instants must lie within {time[0]:.6g} s to "
                         f"{time[-1]:.6g} s")
    return np.interp(instants, time, trace)


def bits_at(time, trace, instants, vdd, margin=0.1):
    """Logic levels of trace at the given instants."""
    if not 0 < margin < 0.5:
        raise ValueError(f"margin must lie between 0 and 0.5, got {margin}")
    values = np.atleast_1d(value_at(time, trace, instants))
    stamps = np.broadcast_to(np.atleast_1d(np.asarray(instants, float)),
                             values.shape)
    high = values > (1 - margin) * vdd
    low = values < margin * vdd

    # report the first undecided sample by its instant
    undecided = np.flatnonzero(~(high | low))
    if len(undecided):
        first = undecided[0]
        raise DecisionError(f"level {values[first]:.4g} V at "
                            f"{stamps[first]:.6g} s lies between "
                            f"{margin * vdd:.4g} V and "
                            f"{(1 - margin) * vdd:.4g} V")
    return high.astype(int)


def levels(time, traces, instants, vdd, margin=0.1):
    """Logic levels of several traces at the given instants, one row an instant and one
    column a trace: 1, 0, or UNDECIDED for a level between the margins."""
    if not 0 < margin < 0.5:
        raise ValueError(f"margin must lie between 0 and 0.5, got {margin}")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    traces = list(traces)
    if not traces:
        raise ValueError("no traces")
    values = np.stack([np.atleast_1d(value_at(time, trace, instants)) for trace in traces], axis=1)
    high = values > (1 - margin) * vdd
    low = values < margin * vdd
    return np.where(high | low, high.astype(int), UNDECIDED)


def following(starts, candidates, window):
    """For each start, the first candidate after it and within window seconds."""
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    candidates = np.sort(np.asarray(candidates, dtype=float))
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    index = np.searchsorted(candidates, starts, side="right")
    if np.any(index >= len(candidates)):
        missing = starts[index >= len(candidates)][0]
        raise ValueError(f"no edge follows {missing:.6g} s")
    found = candidates[index]
    late = found - starts > window
    if np.any(late):
        first = np.flatnonzero(late)[0]
        raise ValueError(f"the edge after {starts[first]:.6g} s comes "
                         f"{(found[first] - starts[first]) * 1e9:.3g} ns later, "
                         f"beyond {window * 1e9:.3g} ns")
    return found
