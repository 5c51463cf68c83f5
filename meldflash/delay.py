"""Comparator decision delay"""

import math

import numpy as np

from meldflash.edges import crossings, value_at
from meldflash.errors import ClockEdgeError

__all__ = ["ClockEdgeError", "NO_DECISION_NS", "decision_delay", "worst"]

NO_DECISION_NS = 50.0
EDGE_WINDOW = 1e-9
RAIL_BAND = 0.1


def _sampling_window(time, clk, vdd, edge):
    half = 0.5 * vdd

    # take the clock crossing nearest to the given edge
    rising = crossings(time, clk, half, "rising")
    falling = crossings(time, clk, half, "falling")
    candidates = [(abs(t - edge), t, "rising") for t in rising]
    candidates += [(abs(t - edge), t, "falling") for t in falling]
    if not candidates:
        raise ClockEdgeError(f"clock never crosses {half:.4g} V")
    distance, start, kind = min(candidates)
    if distance > EDGE_WINDOW:
        raise ClockEdgeError(f"no clock edge within 1 ns of {edge:.6g} s, "
                             f"nearest at {start:.6g} s")
    if kind != "falling":
        raise ClockEdgeError(f"clock rises at {start:.6g} s, near "
                             f"{edge:.6g} s, where a falling edge is expected")

    # close the window at the next rising clock edge
    later = rising[rising > start]
    if not len(later):
        raise ClockEdgeError(f"clock does not rise again after {start:.6g} s, "
                             f"so the conversion is not complete")
    return start, later[0]


def decision_delay(time, clk, d, vdd, edge, expected):
    """Delay in ns from the falling clock edge to the settled output."""
    if expected not in (0, 1):
        raise ValueError(f"expected must be 0 or 1, got {expected!r}")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    time = np.asarray(time, dtype=float)
    d = np.asarray(d, dtype=float)
    start, stop = _sampling_window(time, clk, vdd, edge)

    # find the last crossing of the output inside the window
    switches = crossings(time, d, 0.5 * vdd, "both")
    switches = switches[(switches >= start) & (switches <= stop)]
    if not len(switches):
        return NO_DECISION_NS
    last = switches[-1]

    # require the output to reach its rail band and stay there
    rail = expected * vdd
    inside = (time > last) & (time < stop)
    tail = np.append(d[inside], value_at(time, d, stop))
    settled = np.abs(tail - rail) <= RAIL_BAND * vdd
    if not settled[-1]:
        return NO_DECISION_NS
    first = np.argmax(settled)
    if not np.all(settled[first:]):
        return NO_DECISION_NS
    return (last - start) * 1e9


def worst(delays):
    """Name and value of the largest delay."""
    if not delays:
        raise ValueError("no delays given")
    worst_name, worst_value = None, None
    for name, value in delays.items():
        if value is None or math.isnan(value):
            raise ValueError(f"delay of {name!r} is nan")
        if worst_value is None or value > worst_value:
            worst_name, worst_value = name, float(value)
    return worst_name, worst_value
