"""Registered code tests"""

import math

import numpy as np
import pytest

from meldflash import register, sine

VDD = 1.8
STEP = 0.1e-9

# clk falls (sampling) at 200 ns and every 100 ns after, and rises 50 ns later
CONVERSIONS = 24
FALLING = 200e-9 + 100e-9 * np.arange(CONVERSIONS)
RISING = FALLING + 50e-9
READ_AFTER = 40e-9


def bit_traces(codes, width=3):
    """Bit traces of a code trace, most significant first."""
    return [((codes >> bit) & 1) * VDD for bit in range(width - 1, -1, -1)]


def registered_sine():
    """Time, bit traces and inputs of a register that takes each conversion on the clk rise."""
    vin = 0.59 * np.sin(2 * math.pi * 31 / 64 * np.arange(CONVERSIONS) + 0.03)
    ideal = sine.ideal_code(vin)
    time = np.arange(0.0, RISING[-1] + 60e-9, STEP)

    # the register takes each conversion 0.2 ns after the clk rise, from code 0 in reset
    taken = np.searchsorted(RISING + 0.2e-9, time, side="right") - 1
    codes = np.where(taken >= 0, ideal[np.clip(taken, 0, None)], 0)
    return time, bit_traces(codes), vin


def test_known_codes():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    bits = [[0, 0, VDD, VDD], [0, VDD, 0, VDD], [VDD, VDD, 0, VDD]]
    found = register.read_codes(time, bits, [0.0, 1.0, 2.0, 3.0], VDD)
    assert list(found) == [1, 3, 4, 7]


def test_level_between_margins_is_invalid():
    time = np.array([0.0, 1.0])
    bits = [[0, 0], [VDD, 0.5 * VDD], [0, VDD]]
    found = register.read_codes(time, bits, [0.0, 1.0], VDD)
    assert list(found) == [2, register.INVALID]


def test_single_instant():
    time = np.array([0.0, 1.0])
    found = register.read_codes(time, [[VDD, VDD], [0, 0]], 0.5, VDD)
    assert list(found) == [2]


def test_register_after_its_clock_edge():
    time, bits, vin = registered_sine()
    found = register.read_codes(time, bits, RISING + READ_AFTER, VDD)
    errors, judged = sine.judge(vin, found)
    assert judged > CONVERSIONS // 2
    assert errors == 0


def test_swapped_clock_edge_gives_errors():
    time, bits, vin = registered_sine()
    found = register.read_codes(time, bits, FALLING + READ_AFTER, VDD)
    errors, judged = sine.judge(vin, found)
    assert errors > judged // 2


def test_read_before_the_edge_gives_errors():
    time, bits, vin = registered_sine()
    found = register.read_codes(time, bits, RISING - 1e-9, VDD)
    errors, judged = sine.judge(vin, found)
    assert errors > judged // 2


def test_rejects_garbled_input():
    time = np.linspace(0.0, 1e-9, 5)
    good = np.zeros(5)
    with pytest.raises(ValueError):
        register.read_codes(time, [good, np.zeros(4)], [0.5e-9], VDD)
    with pytest.raises(ValueError):
        register.read_codes(time, [good, np.full(5, math.nan)], [0.5e-9], VDD)
    with pytest.raises(ValueError):
        register.read_codes(time, [good], [2e-9], VDD)
    with pytest.raises(ValueError):
        register.read_codes(time, [], [0.5e-9], VDD)
    with pytest.raises(ValueError):
        register.read_codes(time, [good], [0.5e-9], VDD, margin=0.5)
    with pytest.raises(ValueError):
        register.read_codes(time[::-1], [good], [0.5e-9], VDD)
