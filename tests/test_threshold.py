"""Threshold extraction tests"""

import math

import numpy as np
import pytest

from meldflash import threshold
from meldflash.threshold import Crossing

# sweep from -100 mV to +100 mV in 1 mV steps
STEP = 1e-3
RAMP = np.arange(-100, 101) * STEP


def comparator(inputs, rise, fall):
    # model a comparator that sets above rise and clears below fall
    state, bits = 0, []
    for value in inputs:
        if value > rise:
            state = 1
        elif value < fall:
            state = 0
        bits.append(state)
    return np.array(bits)


def test_ramp_up_threshold():
    bits = (RAMP > 0.0125).astype(int)
    found = threshold.find(RAMP, bits, STEP)
    assert found == Crossing(pytest.approx(0.0125), True, "up", 0)


def test_ramp_down_threshold():
    inputs = RAMP[::-1]
    bits = (inputs > -0.0305).astype(int)
    found = threshold.find(inputs, bits, STEP)
    assert found == Crossing(pytest.approx(-0.0305), True, "down", 0)


def test_hysteresis_sign():
    up = threshold.find(RAMP, comparator(RAMP, 0.0045, -0.0045), STEP)
    down = threshold.find(RAMP[::-1],
                          comparator(RAMP[::-1], 0.0045, -0.0045), STEP)
    assert up.value == pytest.approx(0.0045)
    assert down.value == pytest.approx(-0.0045)
    assert up.value - down.value == pytest.approx(0.009)


@pytest.mark.parametrize("order, level, value", [
    ("up", 0, 0.101),
    ("up", 1, -0.101),
    ("down", 0, 0.101),
    ("down", 1, -0.101),
], ids=["up_all_low", "up_all_high", "down_all_low", "down_all_high"])
def test_never_crosses(order, level, value):
    inputs = RAMP if order == "up" else RAMP[::-1]
    bits = np.full(len(inputs), level)
    found = threshold.find(inputs, bits, STEP)
    assert found == Crossing(pytest.approx(value), False, order, 0)


def test_chatter_counts_against_sweep():
    inputs = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
    up = threshold.find(inputs, [0, 0, 1, 0, 1, 0, 1], 0.1)
    assert up.value == pytest.approx(0.15)
    assert up.nonmonotonic == 2
    down = threshold.find(inputs[::-1], [1, 1, 0, 1, 0, 0, 0], 0.1)
    assert down.value == pytest.approx(0.45)
    assert down.nonmonotonic == 1


def test_sweep_must_be_monotonic():
    with pytest.raises(ValueError):
        threshold.find([0.0, 0.2, 0.1], [0, 1, 1], 0.1)
    with pytest.raises(ValueError):
        threshold.find([0.0, 0.1, 0.1], [0, 1, 1], 0.1)


def test_worst_error_either_order():
    ideal = {"m75": -0.075, "p75": 0.075}
    found = {"m75": -0.085, "p75": 0.095}
    assert threshold.worst_error(found, ideal) == ("p75", pytest.approx(0.020))
    ideal = {"p75": 0.075, "m75": -0.075}
    assert threshold.worst_error(found, ideal) == ("p75", pytest.approx(0.020))


def test_worst_error_sign():
    ideal = {"p375": 0.375, "p225": 0.225}
    found = {"p375": 0.355, "p225": 0.230}
    assert threshold.worst_error(found, ideal) == ("p375",
                                                   pytest.approx(-0.020))
    swapped = {"p225": 0.225, "p375": 0.375}
    assert threshold.worst_error(found, swapped) == ("p375",
                                                     pytest.approx(-0.020))


def test_worst_error_tie_keeps_first():
    ideal = {"a": 0.0, "b": 0.0}
    assert threshold.worst_error({"a": 0.01, "b": -0.01}, ideal)[0] == "a"
    assert threshold.worst_error({"a": -0.01, "b": 0.01}, ideal)[0] == "a"


def test_worst_error_missing_or_nan_raises():
    ideal = {"a": 0.0, "b": 0.0}
    with pytest.raises(ValueError):
        threshold.worst_error({"a": 0.01}, ideal)
    with pytest.raises(ValueError):
        threshold.worst_error({"a": 0.01, "b": math.nan}, ideal)


def test_code_reversals():
    inputs = np.arange(7) * 0.1
    assert threshold.code_reversals(inputs, [0, 1, 1, 3, 1, 2, 6]) == 1
    assert threshold.code_reversals(inputs, [0, 1, 2, 3, 4, 5, 6]) == 0
    assert threshold.code_reversals(inputs[::-1], [6, 5, 6, 4, 4, 0, 1]) == 2
    assert threshold.code_reversals(inputs[::-1], [6, 5, 4, 3, 2, 1, 0]) == 0
