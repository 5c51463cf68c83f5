"""Model parameter and code-density tests"""

import numpy as np
import pytest

from meldflash import model

THRESHOLDS = np.array([-0.375, -0.225, -0.075, 0.075, 0.225, 0.375])
AMPLITUDE = 0.59


def record(thresholds, samples=1 << 16, cycles=32769):
    # codes of an ideal sine record, every sample at its own phase
    phase = 2 * np.pi * ((np.arange(samples) * cycles) % samples) / samples
    vin = AMPLITUDE * np.sin(phase)
    codes = np.sum(vin[:, np.newaxis] > np.asarray(thresholds), axis=1)
    return np.bincount(codes, minlength=len(thresholds) + 1)


def test_code_density_finds_ideal_thresholds():
    found = model.code_density(record(THRESHOLDS), AMPLITUDE)
    assert np.max(np.abs(found - THRESHOLDS)) < 0.1e-3


def test_code_density_follows_a_shifted_threshold():
    # one threshold moved 75 mV, as a unit on the wrong reference does
    shifted = THRESHOLDS.copy()
    shifted[2] += 0.075
    found = model.code_density(record(shifted), AMPLITUDE)
    assert found[2] == pytest.approx(0.0, abs=0.1e-3)
    assert np.max(np.abs(np.delete(found - THRESHOLDS, 2))) < 0.1e-3


def test_code_density_scales_with_amplitude():
    # the same counts read at twice the amplitude give twice the thresholds
    counts = record(THRESHOLDS)
    assert model.code_density(counts, 2 * AMPLITUDE) == pytest.approx(2 * model.code_density(counts, AMPLITUDE))


@pytest.mark.parametrize("counts, amplitude", [
    (np.zeros(7, int), AMPLITUDE),
    (np.array([1, 2, -1, 4, 5, 6, 7]), AMPLITUDE),
    (np.array([1.5, 2, 3, 4, 5, 6, 7]), AMPLITUDE),
    (np.ones(7, int), 0.0),
    (np.ones((2, 7), int), AMPLITUDE),
])
def test_code_density_refuses_bad_input(counts, amplitude):
    with pytest.raises(ValueError):
        model.code_density(counts, amplitude)


def test_fit_decision_recovers_t0_and_tau():
    overdrives = np.array([1e-3, -1e-3, 10e-3, -10e-3])
    delays = 4.0 + 0.25 * np.log(1 / np.abs(overdrives))
    t0, tau = model.fit_decision(overdrives, delays)
    assert t0 == pytest.approx(4.0)
    assert tau == pytest.approx(0.25)


def test_fit_decision_is_the_same_in_either_order():
    overdrives = np.array([10e-3, 1e-3])
    delays = np.array([5.2, 5.8])
    assert model.fit_decision(overdrives, delays) == pytest.approx(model.fit_decision(overdrives[::-1], delays[::-1]))


def test_fit_decision_refuses_swapped_delays():
    # a slower decision at the larger overdrive gives a negative tau
    with pytest.raises(ValueError, match="does not grow"):
        model.fit_decision([1e-3, 10e-3], [5.0, 5.6])


@pytest.mark.parametrize("overdrives, delays", [
    ([1e-3, 1e-3], [5.0, 5.1]),
    ([0.0, 1e-3], [5.0, 5.1]),
    ([1e-3, 10e-3], [5.0, np.nan]),
    ([1e-3, 10e-3, 3e-3], [5.0, 4.0]),
])
def test_fit_decision_refuses_bad_input(overdrives, delays):
    with pytest.raises(ValueError):
        model.fit_decision(overdrives, delays)


def test_worst_gap_in_both_orders():
    reference = np.zeros(3)
    assert model.worst_gap(np.array([1e-3, -3e-3, 2e-3]), reference) == (1, -3e-3)
    assert model.worst_gap(np.array([2e-3, -3e-3, 1e-3])[::-1], reference) == (1, -3e-3)
    assert model.worst_gap(np.array([3e-3, -1e-3, 2e-3]), reference) == (0, 3e-3)


def test_read_record():
    text = ("samples = 28\ncycles = 5\namplitude_v = 0.5900\n"
            + "".join(f"code{code} = {code + 1}\n" for code in range(7)) + "bubbles = 0\n")
    counts, samples, amplitude = model.read_record(text)
    assert list(counts) == [1, 2, 3, 4, 5, 6, 7]
    assert samples == 28
    assert amplitude == 0.59


@pytest.mark.parametrize("text", [
    "samples = 21\namplitude_v = 0.59\n" + "".join(f"code{code} = {code}\n" for code in range(6)),
    "samples = 21\namplitude_v = 0.59\n" + "".join(f"code{code} = {code}\n" for code in range(6)) + "code6 = x6\n",
    "samples = 99\namplitude_v = 0.59\n" + "".join(f"code{code} = {code}\n" for code in range(7)),
    "",
])
def test_read_record_refuses_a_short_or_garbled_log(text):
    with pytest.raises(ValueError):
        model.read_record(text)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    rows = np.array([[k * 1e-4, 1e-3, 4.0 + k, 0.25] for k in range(6)])
    model.write_parameters(path, *rows.T, comments=["test"])
    assert path.read_text().startswith("# test\n")
    assert model.read_parameters(path) == pytest.approx(rows)


def test_parameters_refuse_a_short_file(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("# five channels\n" + "0 0.001 4 0.25\n" * 5)
    with pytest.raises(ValueError):
        model.read_parameters(path)
    path.write_text("0 0.001 4 0.25\n" * 5 + "0 0.001 four 0.25\n")
    with pytest.raises(ValueError):
        model.read_parameters(path)


def test_search_result_keeps_a_bracketed_threshold():
    found, crossed = model.search_result([0.101], [0.0003], [2], [3], [0.1], 0.006)
    assert found[0] == pytest.approx(0.101)
    assert crossed.tolist() == [True]


def test_search_result_reports_beyond_either_edge():
    # never a 1: above the window; never a 0: below it; in both orders
    found, crossed = model.search_result([0.1058, 0.0942], [0.0004, 0.0004], [5, 0], [0, 5], [0.1, 0.1], 0.006)
    assert found.tolist() == pytest.approx([0.1064, 0.0936])
    assert crossed.tolist() == [False, False]
    found, _ = model.search_result([0.0942, 0.1058], [0.0004, 0.0004], [0, 5], [5, 0], [0.1, 0.1], 0.006)
    assert found.tolist() == pytest.approx([0.0936, 0.1064])
