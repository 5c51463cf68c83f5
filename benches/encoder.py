"""Encoder bench and reset test in Icarus"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from meldflash import logic

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "flash_encoder.sv"
MODEL = ROOT / "model" / "flash_model.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_tt.txt"

# top module, sources, arguments for vvp, and the figures that its log must print
RUNS = (
    ("flash_encoder_tb", [RTL, MODEL, ROOT / "tb" / "flash_encoder_tb.sv"],
     [f"+parameters={PARAMETERS}"], ("failures", "vectors")),
    ("flash_encoder_reset_tb", [RTL, ROOT / "tb" / "flash_encoder_reset_tb.sv"],
     [], ("failures", "unknown_after_reset")),
)


class BenchError(Exception):
    """A tool, a compilation or a simulation that failed."""


def run(command, log):
    """Run a tool, keep its output in log, and show it as progress.

    The progress lines are prefixed, so that only the figures below stand at the start of a line.
    """
    print(f"encoder: {' '.join(str(part) for part in command)}", file=sys.stderr)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    for line in result.stdout.splitlines():
        print(f"encoder: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in (RTL, MODEL, PARAMETERS):
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    # compile and run each testbench
    figures = {}
    for top, sources, arguments, names in RUNS:
        image = work / f"{top}.vvp"
        run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(source) for source in sources],
            work / f"{top}.compile.log")
        text = run(["vvp", "-n", str(image)] + arguments, work / f"{top}.log")
        try:
            figures[top] = logic.read_counts(text, names)
        except logic.ReportError as failure:
            raise BenchError(f"{top}: {failure}") from None

    # figures
    print(f"failures = {sum(counts['failures'] for counts in figures.values())}")
    print(f"vectors = {figures['flash_encoder_tb']['vectors']}")
    print(f"unknown_after_reset = {figures['flash_encoder_reset_tb']['unknown_after_reset']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as failure:
        sys.exit(f"encoder: {failure}")
