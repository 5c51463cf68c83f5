"""Raw file reader tests"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meldflash import raw
from meldflash.raw import RawFileError

CASES = Path(__file__).resolve().parent / "cases"
ASCII = CASES / "small_ascii_raw.txt"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    # run the RC deck in batch mode, one thread, into a private folder
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("rc")
    output = folder / "rc.raw"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "-n", "-r", str(output), str(CASES / "rc.cir")],
        cwd=folder, env=environment, capture_output=True, text=True,
        timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def test_ascii_plots_in_file_order():
    plots = raw.read_all(ASCII)
    assert [plot.plotname for plot in plots] == ["Transient Analysis",
                                                 "AC Analysis"]
    assert raw.read(ASCII).plotname == "AC Analysis"


def test_ascii_transient_values():
    plot = raw.read_all(ASCII)[0]
    assert plot.title == "small ascii check"
    assert plot.flags == "real"
    assert plot.names == ["time", "v(out)", "i(v1)"]
    assert plot.units == ["time", "voltage", "current"]
    assert np.array_equal(plot.time, [0.0, 1e-9, 2e-9, 4e-9])
    assert np.array_equal(plot["v(out)"], [0.0, 0.25, 0.5, 1.8])
    assert np.array_equal(plot["i(v1)"], [-1e-3, -7.5e-4, -5e-4, 0.0])


def test_name_spellings():
    plot = raw.read_all(ASCII)[0]
    assert np.array_equal(plot["OUT"], plot["v(out)"])
    assert np.array_equal(plot["V(Out)"], plot["v(out)"])
    assert np.array_equal(plot["v1#branch"], plot["i(v1)"])
    assert np.array_equal(plot["I(V1)"], plot["i(v1)"])
    with pytest.raises(KeyError):
        plot["v(in)"]


def test_ascii_complex_values():
    plot = raw.read(ASCII)
    assert plot.time.dtype == float
    assert np.array_equal(plot.time, [1e3, 1e6])
    assert np.array_equal(plot["out"], [0.5 - 0.5j, -1.0j])


def test_garbled_header_raises():
    with pytest.raises(RawFileError, match="No. Variables"):
        raw.read(CASES / "garbled_raw.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError):
        raw.read(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        raw.read(path)


@pytest.mark.parametrize("old, new", [
    ("Flags: real\n", ""),
    ("No. Points: 4\n", "No. Points: four\n"),
    ("No. Variables: 3\n", "No. Variables: 4\n"),
    ("\t2\ti(v1)\tcurrent\n", ""),
    ("\t0.000000000000000e+00\n\n", "\t0.000000000000000e+00\n\t7\n\n"),
    ("\t2.500000000000000e-01\n", "\t2.5e-01x\n"),
    ("\t2.500000000000000e-01\n", "\t1_0\n"),
    ("\t-5.000000000000000e-04\n", ""),
    ("2\t2.000000000000000e-09\n", "2\t5.000000000000000e-09\n"),
    ("\t0.000000000000000e+00,-1.000000000000000e+00\n", "\t1.0\n"),
], ids=["missing_flags", "bad_points", "wrong_count", "short_list",
        "extra_value", "non_numeric", "underscore", "truncated_values",
        "time_backwards", "real_in_complex"])
def test_corrupted_ascii_raises(tmp_path, old, new):
    text = ASCII.read_text()
    assert old in text
    path = tmp_path / "corrupted.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RawFileError):
        raw.read_all(path)


def test_ngspice_binary_plots(rc_raw):
    plots = raw.read_all(rc_raw)
    assert [plot.plotname for plot in plots] == ["AC Analysis",
                                                 "Transient Analysis"]
    assert raw.read(rc_raw).plotname == "Transient Analysis"


def test_ngspice_time_constant(rc_raw):
    plot = raw.read(rc_raw)
    time, out = plot.time, plot["v(out)"]

    # measure the time to 1 - 1/e of the step from mid input edge
    level = 1 - np.exp(-1)
    index = np.flatnonzero(out >= level)[0]
    crossing = np.interp(level, out[index - 1:index + 1],
                         time[index - 1:index + 1])
    tau = crossing - (1e-6 + 0.5e-9)
    assert tau == pytest.approx(1e-6, rel=0.01)


def test_ngspice_complex_response(rc_raw):
    plot = raw.read_all(rc_raw)[0]
    frequency = plot.time
    gain = plot["out"] / plot["in"]
    corner = 1 / (2 * np.pi * 1e3 * 1e-9)
    expected = 1 / (1 + 1j * frequency / corner)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_truncated_binary_raises(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(data[:-8])
    with pytest.raises(RawFileError, match="truncated"):
        raw.read(path)
