"""Extracted netlist with parallel fingers merged"""

import re
import sys
from pathlib import Path

__all__ = ["merge_parallel", "main"]

MOSFET = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[pn]fet_\w+)\s+(.*)$", re.I)
MIM = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_mim_\w+)\s", re.I)
GEOMETRY = ("ad", "as", "pd", "ps")


def _parameters(text, line):
    pairs = [word.split("=", 1) for word in text.split()]
    if any(len(pair) != 2 for pair in pairs):
        raise ValueError(f"unreadable device parameters: {line!r}")
    return {key.lower(): value for key, value in pairs}


def merge_parallel(text):
    """Merge MOSFET fingers that share every terminal, width and length into one device
    with m and mult, and drop dummies whose terminals are all one net.

    Returns the new netlist and a count of merged fingers and dropped dummies.
    """
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise ValueError("no subcircuit in the netlist")
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not read; give one device a line")

    kept, devices, merged, dropped = [], {}, 0, 0
    for line in lines:
        mosfet = MOSFET.match(line)
        if mosfet:
            name, drain, gate, source, body, model, rest = mosfet.groups()
            values = _parameters(rest, line)
            if "m" in values or "mult" in values:
                raise ValueError(f"a device already multiplied: {line!r}")
            if drain == gate == source == body:
                dropped += 1
                continue
            key = (frozenset((drain, source)), gate, body, model, values.get("w"), values.get("l"))
            if key not in devices:
                devices[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "body": body,
                                "model": model, "values": values, "count": 0,
                                "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
                kept.append(key)
            else:
                merged += 1
            device = devices[key]
            device["count"] += 1

            # add each finger's diffusion to the net it sits on
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                device["area"][node] += float(values.get(area, 0))
                device["perimeter"][node] += float(values.get(perimeter, 0))
            continue
        mim = MIM.match(line)
        if mim and mim.group(2) == mim.group(3):
            dropped += 1
            continue
        kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        device = devices[item]
        count, drain, source = device["count"], device["drain"], device["source"]
        values = dict(device["values"])
        values["ad"] = device["area"][drain] / count
        values["pd"] = device["perimeter"][drain] / count
        values["as"] = device["area"][source] / count
        values["ps"] = device["perimeter"][source] / count
        if drain == source:
            values["ad"] = values["as"] = values["ad"] / 2
            values["pd"] = values["ps"] = values["pd"] / 2
        words = " ".join(f"{key}={value:.6g}" if key in GEOMETRY else f"{key}={value}" for key, value in values.items())
        multiplier = f" mult={count} m={count}" if count > 1 else ""
        out.append(f"{device['name']} {drain} {device['gate']} {source} {device['body']} {device['model']} {words}{multiplier}")
    return "\n".join(out) + "\n", {"merged": merged, "dropped": dropped}


def main(arguments=None):
    """Merge the fingers of one extracted netlist: python -m meldflash.netlist IN OUT"""
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        sys.exit("usage: python -m meldflash.netlist EXTRACTED MERGED")
    source, target = (Path(argument) for argument in arguments)
    try:
        text, counts = merge_parallel(source.read_text())
    except (OSError, ValueError) as failure:
        sys.exit(f"netlist: {source}: {failure}")
    target.write_text(f"* {source.name} with parallel fingers merged by meldflash.netlist\n" + text)
    print(f"netlist: {counts['merged']} fingers merged, {counts['dropped']} dummies dropped, written to {target}")


if __name__ == "__main__":
    main()
