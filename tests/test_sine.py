"""Sine code check tests"""

import math

import numpy as np
import pytest

from meldflash import sine

# judged points first, then points inside the 30 mV guard band
VIN = np.array([-0.5, -0.3, -0.15, 0.0, 0.12, 0.3, 0.5,
                -0.39, 0.08, 0.1, 0.25])
CODES = np.array([0, 2, 2, 3, 3, 5, 5,
                  6, 0, 0, 0])


def test_ideal_code():
    assert sine.ideal_code(0.0) == 3
    assert sine.ideal_code(-0.4) == 0
    assert sine.ideal_code(0.4) == 6
    assert list(sine.ideal_code(VIN[:7])) == [0, 1, 2, 3, 4, 5, 6]


def test_judge_known_counts():
    assert sine.judge(VIN, CODES) == (3, 7)


def test_judge_guard_band():
    assert sine.judge(VIN, CODES, guard=0.0) == (7, 11)
    assert sine.judge(VIN, CODES, guard=0.06) == (2, 6)
    assert sine.judge(VIN, CODES, guard=0.2) == (0, 0)


def test_judge_own_thresholds():
    assert sine.judge([-0.1, 0.1], [0, 1], thresholds=(0.0,)) == (0, 2)
    assert sine.judge([-0.1, 0.1], [1, 0], thresholds=(0.0,)) == (2, 2)


def test_judge_rejects_bad_input():
    with pytest.raises(ValueError):
        sine.judge(VIN, CODES[:-1])
    with pytest.raises(ValueError):
        sine.judge(VIN[:-1], CODES)
    with pytest.raises(ValueError):
        sine.judge([0.0, math.nan], [3, 3])


def test_stage_code():
    bits = np.array([[0, 0, 0, 0, 0, 0],
                     [1, 1, 1, 0, 0, 0],
                     [1, 1, 1, 1, 1, 1]])
    assert list(sine.stage_code(bits)) == [0, 3, 6]
    with pytest.raises(ValueError):
        sine.stage_code(bits[:, :5])


def test_tone():
    frequency = 4.84e6
    time = np.array([0.0, 0.25, 0.5]) / frequency
    assert np.allclose(sine.tone(time, 0.45, frequency, 0.0),
                       [0.0, 0.45, 0.0], atol=1e-12)
    assert np.allclose(sine.tone(time, 0.45, frequency, math.pi / 2),
                       [0.45, 0.0, -0.45], atol=1e-12)


def test_charges_of_a_ramp():
    time = np.linspace(0.0, 4e-9, 9)
    current = 1e-3 * time / 4e-9
    found = sine.charges(time, current, [0.0, 2e-9, 4e-9])
    assert np.allclose(found, [0.5e-12, 1.5e-12], rtol=1e-9)


def test_charges_between_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([1e-3, 1e-3, -1e-3])
    found = sine.charges(time, current, [0.5e-9, 1.5e-9, 2e-9])
    assert np.allclose(found, [0.75e-12, -0.25e-12], rtol=1e-9, atol=0)


def test_charges_rejects_bad_input():
    time = np.linspace(0.0, 1e-9, 5)
    with pytest.raises(ValueError):
        sine.charges(time, np.zeros(4), [0.0, 1e-9])
    with pytest.raises(ValueError):
        sine.charges(time, np.zeros(5), [1e-9, 0.0])
    with pytest.raises(ValueError):
        sine.charges(time, np.zeros(5), [0.0, 2e-9])
    with pytest.raises(ValueError):
        sine.charges(time, np.full(5, math.nan), [0.0, 1e-9])


def sine_plot(vin_levels, discarded=2, undecided=None):
    """A whole-circuit plot of conversions at the given inputs: clk falls at 200 ns and every
    100 ns after, the boosted line gt (vcm plus 0.8 vdd while on) 0.3 ns later, and d settles
    8 ns after clk falls."""
    from meldflash import raw

    vdd = 1.8
    count = len(vin_levels)
    time = np.arange(0, 200e-9 + (count + 1) * 100e-9, 0.05e-9)
    phase = (time - 200e-9) % 100e-9
    clk = np.where((time < 200e-9) | (phase >= 50e-9), vdd, 0.0)
    gt = np.where((time < 200.3e-9) | (phase < 0.3e-9) | (phase >= 50e-9), 0.9 + 0.8 * vdd, 0.0)
    vin = np.zeros_like(time)
    bits = np.zeros((6, len(time)))
    for index, level in enumerate(vin_levels):
        start = 200e-9 + index * 100e-9
        vin[time >= start - 45e-9] = level
        for channel, threshold in enumerate(sine.THRESHOLDS):
            bits[channel, time >= start + 8e-9] = vdd * (level > threshold)
    if undecided is not None:
        bits[0, time >= 200e-9 + undecided * 100e-9 + 8e-9] = vdd / 2
    names = ["time", "v(clk)", "v(xflash.gt)", "v(vinp)", "v(vinn)"] + [f"v(d{k})" for k in range(6)]
    vectors = [time, clk, gt, 0.9 + vin / 2, 0.9 - vin / 2, *bits]
    return raw.Plot("test", "", "Transient Analysis", "real", names, ["s"] + ["V"] * 10, vectors)


def test_conversions_read_input_and_code():
    levels = [0.5, -0.5, 0.1, -0.3, 0.3, 0.0]
    found = sine.conversions(sine_plot(levels), 1.8, discarded=2, count=4)
    assert found.vin == pytest.approx(levels[2:])
    assert found.codes.tolist() == sine.ideal_code(levels[2:]).tolist()
    assert (found.instants - found.falling) == pytest.approx(0.3e-9, abs=0.05e-9)


def test_conversions_mark_an_undecided_level():
    found = sine.conversions(sine_plot([0.5, 0.5, 0.5, 0.5], undecided=3), 1.8, discarded=2, count=2)
    assert found.codes.tolist() == [6, sine.INVALID]


def test_conversions_refuse_a_short_record():
    with pytest.raises(ValueError, match="sampling edges"):
        sine.conversions(sine_plot([0.5, 0.5, 0.5]), 1.8, discarded=2, count=3)
