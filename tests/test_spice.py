"""Staircase stimulus and whole-circuit decisions."""

import re

import numpy as np
import pytest

from meldflash import raw, spice
from meldflash.errors import DecisionError

VDD = 1.8


def fixture_plot(bits, skew=0.0):
    """A plot with the fixture's clock and the given bits on d0 to d5, one row a conversion."""
    time = np.arange(0, 150e-9 + len(bits) * spice.PERIOD, 0.1e-9)
    phase = (time - spice.FIRST_EDGE + skew) % spice.PERIOD
    clk = np.where((time < spice.FIRST_EDGE - skew) | (phase >= spice.PERIOD / 2), VDD, 0.0)
    traces = []
    for channel in range(6):
        trace = np.zeros_like(time)
        for index, row in enumerate(bits):
            start = spice.FIRST_EDGE + index * spice.PERIOD + 5e-9
            trace[time >= start] = VDD * row[channel]
        traces.append(trace)
    names = ["time", "v(clk)"] + [f"v(d{channel})" for channel in range(6)]
    return raw.Plot("test", "", "Transient Analysis", "real", names, ["s"] + ["V"] * 7, [time, clk, *traces])


def test_decisions_read_each_conversion():
    bits = np.array([[0, 0, 0, 1, 1, 1], [1, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 0]])
    found = spice.decisions(fixture_plot(bits), len(bits), VDD)
    assert found.tolist() == bits.tolist()


def test_decisions_refuse_a_clock_off_the_fixture():
    bits = np.zeros((3, 6), dtype=int)
    with pytest.raises(spice.SimulationError):
        spice.decisions(fixture_plot(bits, skew=5e-9), len(bits), VDD)


def test_decisions_refuse_too_few_conversions():
    bits = np.zeros((2, 6), dtype=int)
    with pytest.raises(spice.SimulationError):
        spice.decisions(fixture_plot(bits), 5, VDD)


def test_decisions_refuse_a_level_between_the_rails():
    bits = np.ones((2, 6))
    bits[1, 4] = 0.5
    with pytest.raises(DecisionError):
        spice.decisions(fixture_plot(bits), len(bits), VDD)


def test_staircase_holds_each_value_across_its_sampling_edge():
    values = [-0.1, 0.2, 0.05]
    cards = spice.staircase(values, "test")
    points = re.search(r"Vinp vinp_source 0 pwl\((.*)\)", cards)[1].split()
    times = np.array([float(word) for word in points[0::2]])
    levels = np.array([float(word) for word in points[1::2]])
    for index, value in enumerate(values):
        edge = spice.FIRST_EDGE + index * spice.PERIOD
        assert np.interp(edge, times, levels) == pytest.approx(0.9 + value / 2)
        assert np.interp(edge - 40e-9, times, levels) == pytest.approx(0.9 + value / 2)


def test_staircase_ramps_with_the_supply():
    cards = spice.staircase([0.2, -0.1], "test")
    for pin, level in (("vinp", 1.0), ("vinn", 0.8)):
        points = re.search(rf"V{pin[1:]} {pin}_source 0 pwl\((.*)\)", cards)[1].split()
        times = np.array([float(word) for word in points[0::2]])
        levels = np.array([float(word) for word in points[1::2]])
        assert levels[0] == 0.0 and times[0] == 0.0
        assert np.interp(50e-9, times, levels) == pytest.approx(level / 2)
        assert np.interp(100e-9, times, levels) == pytest.approx(level)


def test_root_is_the_working_folder(tmp_path, monkeypatch):
    # a fault is planted in a copy, so the circuits come from where the bench starts
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "flash.spice").write_text("* flash\n")
    monkeypatch.chdir(tmp_path)
    assert spice.root() == tmp_path


def test_root_refuses_a_folder_without_the_circuits(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.root()
