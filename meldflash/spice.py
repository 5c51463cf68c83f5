"""ngspice runs of the command benches"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from meldflash import edges, raw

ROOT = Path(__file__).resolve().parents[1]
THRESHOLD_NAMES = ("m375", "m225", "m75", "p75", "p225", "p375")
IDEAL = np.array([-0.375, -0.225, -0.075, 0.075, 0.225, 0.375])

# the fixture's clock: sampling ends 200 ns after the supply starts, then every period
PERIOD = 100e-9
FIRST_EDGE = 200.05e-9
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed!", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def corner():
    """The run folder, netlist, header and supply that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_HEADER"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def head(title):
    """Title, models, cells and the time-step guard.

    The signed-off cells come first, because ngspice keeps a subcircuit's first definition.
    """
    _, netlist, header, _ = corner()
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
                      f'.include "{ROOT}/circuits/flash.spice"', f'.include "{ROOT}/benches/fixture.spice"',
                      f'.include "{ROOT}/benches/guard.spice"', ""])


def run(name, deck):
    """Run one deck in the run folder and return its raw file's plot."""
    folder = corner()[0]
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {folder / (name + '.log')}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: ngspice finished in {seconds:.0f} s of CPU", file=sys.stderr)
    return raw.read(folder / f"{name}.raw"), seconds


def staircase(values, name):
    """PWL sources that hold values[k] for conversion k, changing 45 ns before each sampling edge."""
    points_p, points_n = [], []
    for index, value in enumerate(values):
        start = FIRST_EDGE + index * PERIOD - 45e-9
        for when, level in ((start, values[index - 1] if index else value), (start + 1e-9, value)):
            points_p.append(f"{when:.4e} {0.9 + level / 2:.6f}")
            points_n.append(f"{when:.4e} {0.9 - level / 2:.6f}")
    return (f"Vinp vinp_source 0 pwl(0 {0.9 + values[0] / 2:.6f} {' '.join(points_p)})\n"
            f"Vinn vinn_source 0 pwl(0 {0.9 - values[0] / 2:.6f} {' '.join(points_n)})\n")


def transient(conversions):
    """A .tran card that ends just after the last conversion's result is read."""
    return f".tran 10n {FIRST_EDGE + (conversions - 1) * PERIOD + 52e-9:.4e}\n"


def decisions(plot, conversions, vdd):
    """The six bits of every conversion, read 1 ns before clk rises again."""
    falling = edges.crossings(plot.time, plot["clk"], vdd / 2, "falling")
    if len(falling) < conversions:
        raise SimulationError(f"{len(falling)} sampling edges in the run, not {conversions}")
    falling = falling[:conversions]
    expected = FIRST_EDGE + np.arange(conversions) * PERIOD
    if np.max(np.abs(falling - expected)) > 2e-9:
        raise SimulationError("the sampling edges are not where the fixture puts them")
    read = falling + PERIOD / 2 - 1e-9
    return np.stack([edges.bits_at(plot.time, plot[f"d{k}"], read, vdd) for k in range(6)], axis=1)
