"""Decision delay tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from meldflash import delay
from meldflash.delay import NO_DECISION_NS, ClockEdgeError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8

# clock falls through vdd/2 at 10.05 ns and rises again at 30.05 ns
FALL = 10.05e-9


def load_glitch():
    table = np.loadtxt(CASES / "glitch.csv", delimiter=",", skiprows=1)
    return table[:, 0] * 1e-9, table[:, 1], table[:, 2]


def test_clean_decision():
    time = np.array([0, 5, 5.1, 6, 8, 20, 20.1, 25]) * 1e-9
    clk = np.array([VDD, VDD, 0, 0, 0, 0, VDD, VDD])
    d = np.array([0, 0, 0, 0, VDD, VDD, VDD, VDD])
    result = delay.decision_delay(time, clk, d, VDD, 5.05e-9, 1)
    assert result == pytest.approx(1.95)


def test_falling_output_decision():
    time = np.array([0, 5, 5.1, 6, 8, 20, 20.1, 25]) * 1e-9
    clk = np.array([VDD, VDD, 0, 0, 0, 0, VDD, VDD])
    d = np.array([VDD, VDD, VDD, VDD, 0, 0, 0, 0])
    result = delay.decision_delay(time, clk, d, VDD, 5.3e-9, 0)
    assert result == pytest.approx(1.95)


def test_glitch_delay_to_last_crossing():
    time, clk, d = load_glitch()
    result = delay.decision_delay(time, clk, d, VDD, 10e-9, 1)
    assert result == pytest.approx(13.25 - 10.05)


def test_output_short_of_rail():
    time, clk, d = load_glitch()
    sagging = d.copy()
    sagging[(time >= 14e-9) & (time < 35e-9)] = 1.5
    assert delay.decision_delay(time, clk, sagging, VDD, FALL, 1) \
        == NO_DECISION_NS


def test_output_leaves_rail():
    time, clk, d = load_glitch()
    time = np.insert(time, 8, 20e-9)
    clk = np.insert(clk, 8, 0.0)
    d = np.insert(d, 8, 1.2)
    assert delay.decision_delay(time, clk, d, VDD, FALL, 1) == NO_DECISION_NS


def test_wrong_level():
    time, clk, d = load_glitch()
    assert delay.decision_delay(time, clk, d, VDD, FALL, 0) == NO_DECISION_NS


def test_no_crossing():
    time, clk, d = load_glitch()
    flat = np.zeros_like(d)
    assert delay.decision_delay(time, clk, flat, VDD, FALL, 0) \
        == NO_DECISION_NS


def test_rising_clock_edge_raises():
    time, clk, d = load_glitch()
    with pytest.raises(ClockEdgeError):
        delay.decision_delay(time, clk, d, VDD, 30.05e-9, 1)
    with pytest.raises(ClockEdgeError):
        delay.decision_delay(time, VDD - clk, d, VDD, FALL, 1)


def test_edge_too_far_raises():
    time, clk, d = load_glitch()
    with pytest.raises(ClockEdgeError):
        delay.decision_delay(time, clk, d, VDD, 11.2e-9, 1)


def test_clock_not_rising_again_raises():
    time, clk, d = load_glitch()
    keep = time <= 25e-9
    with pytest.raises(ClockEdgeError):
        delay.decision_delay(time[keep], clk[keep], d[keep], VDD, FALL, 1)


def test_worst_either_order():
    assert delay.worst({"p75": 2.5, "m75": 4.0}) == ("m75", 4.0)
    assert delay.worst({"m75": 4.0, "p75": 2.5}) == ("m75", 4.0)


def test_worst_tie_keeps_first():
    assert delay.worst({"p75": 4.0, "m75": 4.0}) == ("p75", 4.0)


def test_worst_nan_raises():
    with pytest.raises(ValueError):
        delay.worst({"p75": 2.5, "m75": math.nan})
