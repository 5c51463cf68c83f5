"""Encoder bench and flow report readers"""

import math
import re

__all__ = ["ReportError", "read_counts", "route_violations", "worst_slacks"]

# OpenSTA reports an unconstrained check as a slack of about 1e30
UNCONSTRAINED_NS = 1e6

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^timing: (\w+) (setup|hold)_slack_ns = (\S+)\s*$")


class ReportError(ValueError):
    """A log or report that lacks a figure or holds one that cannot be read."""


def read_counts(text, names):
    """Each named count from its one line 'name = N' of a simulation log."""
    counts = {}
    for line in text.splitlines():
        for name in names:
            if not re.match(rf"{name}\b", line):
                continue
            found = re.fullmatch(rf"{name} = (\d+)\s*", line)
            if found is None:
                raise ReportError(f"garbled line: {line!r}")
            if name in counts:
                raise ReportError(f"{name} is printed twice")
            counts[name] = int(found.group(1))
    missing = [name for name in names if name not in counts]
    if missing:
        raise ReportError(f"no line for {', '.join(missing)}")
    return counts


def route_violations(text):
    """Violations left by the detailed router, from the last count of its log."""
    if ROUTE_DONE not in text:
        raise ReportError("the detailed router did not complete")
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        found = VIOLATIONS.search(line)
        if found is None:
            raise ReportError(f"garbled line: {line!r}")
        counts.append(int(found.group(1)))
    if not counts:
        raise ReportError("the detailed router printed no violation count")
    return counts[-1]


def worst_slacks(text, corners):
    """Worst setup and hold slack (ns) over the corners, each of which must report both."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("timing:"):
            continue
        found = SLACK.match(line)
        if found is None:
            raise ReportError(f"garbled line: {line!r}")
        corner, check, value = found.groups()
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"garbled slack: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise ReportError(f"no constrained {check} path at {corner}: {line!r}")
        if (corner, check) in slacks:
            raise ReportError(f"{check} slack at {corner} is printed twice")
        slacks[corner, check] = slack
    missing = [f"{check} at {corner}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    unknown = sorted({corner for corner, _ in slacks} - set(corners))
    if unknown:
        raise ReportError(f"slack of an unexpected corner: {', '.join(unknown)}")
    setup = min(slacks[corner, "setup"] for corner in corners)
    hold = min(slacks[corner, "hold"] for corner in corners)
    return setup, hold
