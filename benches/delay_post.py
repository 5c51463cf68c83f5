"""Decision times of the delay bench."""

import os
import sys
from pathlib import Path

from meldflash import delay, raw

NAMES = ("m375", "m225", "m75", "p75", "p225", "p375")
TIMED_EDGE = 300.05e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    found = {}
    for run, expected in (("rise", 1), ("fall", 0)):
        plot = raw.read(folder / f"delay_{run}.raw")
        for channel, name in enumerate(NAMES):
            value = delay.decision_delay(plot.time, plot["clk"], plot[f"d{channel}"], vdd, TIMED_EDGE, expected)
            found[f"{name}_{run}"] = value
            print(f"delay_{name}_{run}_ns = {value:.4f}")
    name, worst = delay.worst(found)
    print(f"delay: worst of {len(found)} is {name}", file=sys.stderr)
    print(f"delay_ns = {worst:.4f}")


if __name__ == "__main__":
    main()
