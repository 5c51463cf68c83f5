"""Encoder through the OpenROAD flow: routing and timing at the slow and fast corners"""

import os
import subprocess
import sys
from pathlib import Path

from meldflash import logic

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")


class BenchError(Exception):
    """A flow step that failed or left no report."""


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(work) / "flow"
    folder.mkdir(parents=True, exist_ok=True)

    # Run the flow with its output in a log of its own, and show only its step lines,
    # because tool messages would read as figures or errors here.
    log = Path(work) / "flow.log"
    with log.open("w") as stream:
        process = subprocess.Popen(["bash", str(SCRIPT), str(folder)], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            stream.write(line)
            if line.startswith("run.sh:"):
                print(f"encoder_flow: {line[len('run.sh:'):].strip()}", file=sys.stderr, flush=True)
        process.wait()
    if process.returncode != 0:
        raise BenchError(f"flow/run.sh exited with {process.returncode}, see {log}")

    # figures from the router's log and the final timing run
    logs = folder / "logs" / "sky130hd" / "flash_encoder" / "base"
    try:
        violations = logic.route_violations(read(logs / "5_2_route.log"))
        setup, hold = logic.worst_slacks(read(logs / "timing.log"), CORNERS)
    except logic.ReportError as failure:
        raise BenchError(str(failure)) from None
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as failure:
        sys.exit(f"encoder_flow: {failure}")
