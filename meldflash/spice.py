"""ngspice runs of the command benches"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from meldflash import edges, raw

THRESHOLD_NAMES = ("m375", "m225", "m75", "p75", "p225", "p375")
IDEAL = np.array([-0.375, -0.225, -0.075, 0.075, 0.225, 0.375])

# the fixture's clock: sampling ends 200 ns after the supply starts, then every period
PERIOD = 100e-9
FIRST_EDGE = 200.05e-9
RESULT = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed!", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def root():
    """The project whose circuits a bench simulates: the folder that signoff starts it in.

    Not the package's own folder, because signoff plants a fault in a copy of the project
    while the installed package stays where it was built.
    """
    folder = Path.cwd()
    if not (folder / "circuits" / "flash.spice").is_file():
        raise SimulationError(f"{folder} holds no circuits/flash.spice: start the bench from the project's root")
    return folder


def corner():
    """The run folder, netlist, header and supply that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_HEADER"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


WHOLE = (("flash.spice",), "fixture.spice")
CHANNELS = (("flash_clockgen.spice", "flash_bootstrap.spice", "flash_channels.spice"), "channels_fixture.spice")


def head(title, fixture=WHOLE):
    """Title, models, cells, a fixture and the time-step guard.

    The signed-off cells come first, because ngspice keeps a subcircuit's first definition.
    """
    _, netlist, header, _ = corner()
    circuits, bench = fixture
    project = root()
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
                      *(f'.include "{project}/circuits/{name}"' for name in circuits),
                      f'.include "{project}/benches/{bench}"', f'.include "{project}/benches/guard.spice"', ""])


def run(name, deck):
    """Run one deck in the run folder and return its raw file's plot."""
    plots, seconds = run_together({name: deck})
    return plots[name], seconds


def run_together(decks):
    """Run several decks side by side, one ngspice process each, and return their plots.

    Returns the plots by name and the CPU seconds of all the processes together.
    """
    _, seconds = logs_together(decks)
    folder = corner()[0]
    print(f"{', '.join(decks)}: ngspice finished in {seconds:.0f} s of CPU", file=sys.stderr)
    return {name: raw.read(folder / f"{name}.raw") for name in decks}, seconds


def run_log(name, deck):
    """Run one deck in the run folder and return its log and CPU seconds."""
    logs, seconds = logs_together({name: deck})
    return logs[name], seconds


def logs_together(decks):
    """Run several decks side by side and return their logs and the CPU seconds of all.

    Every process is waited for before any failure is raised, so none is left running.
    """
    folder = corner()[0]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = {}
    for name, deck in decks.items():
        (folder / f"{name}.sp").write_text(deck)
        started[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    logs, failures = {}, []
    for name, process in started.items():
        log = process.communicate()[0]
        (folder / f"{name}.log").write_text(log)
        logs[name] = log
        found = ERROR.search(log)
        if process.returncode != 0 or found:
            failures.append(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {process.returncode}'});"
                            f" see {folder / (name + '.log')}")
    if failures:
        raise SimulationError("; ".join(failures))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return logs, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def search(name):
    """Thresholds of the six channels, each from a binary search with its own input.

    Returns the thresholds in volts and whether each search bracketed its threshold.
    """
    deck = (head(f"meldflash six-channel search, {name}", CHANNELS)
            + f'.include "{root()}/benches/search.spice"\n'
            + ".control\nlet found = (lo + hi) / 2\nlet crossed = (seen_low gt 0) and (seen_high gt 0)\n"
            + "".join(f"let x = found[{k}]\necho \"found{k} = $&x\"\nlet x = crossed[{k}]\necho \"crossed{k} = $&x\"\n"
                      for k in range(6))
            + ".endc\n.end\n")
    log, seconds = run_log(name, deck)
    values = dict(RESULT.findall(log))
    try:
        found = np.array([float(values[f"found{k}"]) for k in range(6)])
        crossed = np.array([float(values[f"crossed{k}"]) > 0.5 for k in range(6)])
    except KeyError as missing:
        raise SimulationError(f"{name}: the search printed no {missing}; see {corner()[0] / (name + '.log')}") from None
    print(f"{name}: {seconds:.0f} s of CPU", file=sys.stderr)
    return found, crossed


def staircase(values, name):
    """PWL sources that hold values[k] for conversion k, changing 45 ns before each sampling edge.

    Both pins ramp up with the fixture's supply over the first 100 ns.
    """
    points_p, points_n = [], []
    for index, value in enumerate(values):
        start = FIRST_EDGE + index * PERIOD - 45e-9
        for when, level in ((start, values[index - 1] if index else value), (start + 1e-9, value)):
            points_p.append(f"{when:.4e} {0.9 + level / 2:.6f}")
            points_n.append(f"{when:.4e} {0.9 - level / 2:.6f}")
    return (f"Vinp vinp_source 0 pwl(0 0 1.0000e-07 {0.9 + values[0] / 2:.6f} {' '.join(points_p)})\n"
            f"Vinn vinn_source 0 pwl(0 0 1.0000e-07 {0.9 - values[0] / 2:.6f} {' '.join(points_n)})\n")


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
