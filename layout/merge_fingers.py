#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py    parallel fingers of an extraction as one device
# ============================================================================
"""Magic writes every finger as a transistor of its own, which doubles the
ladder's device count and the closed loop's run time. Fingers that share
their gate, bulk, model and length and join the same two nets are one device
with nf fingers, so they are written as one, with widths and junction areas
summed. Capacitors and every other line pass through unchanged."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parameters(text):
    found = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"parameter without a value: {word}")
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"parameter {name} is not a number: {value}") from None
    if "w" not in found or "l" not in found:
        raise NetlistError(f"a transistor needs w and l: {text}")
    return found


def merge(lines):
    """Lines of a flat subcircuit with the fingers merged, in first-seen order."""
    devices = {}
    order = []
    for index, line in enumerate(lines):
        match = MOS.match(line.strip())
        if not match:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        values.setdefault("nf", 1.0)
        key = (frozenset((drain, source)), gate, bulk, model.lower(), round(values["l"], 6))
        if key in devices:
            kept = devices[key]
            # a finger drawn the other way round brings its drain area to the kept source
            if drain != source and drain == kept["nodes"][2]:
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            for field in SUMMED:
                kept["values"][field] = kept["values"].get(field, 0.0) + values.get(field, 0.0)
            kept["values"]["nf"] += values["nf"]
            continue
        devices[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model, "values": values}
        order.append(key)
    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        device = devices[item]
        values = " ".join(f"{field}={device['values'][field]:.6g}" for field in ("w", "l", "nf", "ad", "as", "pd", "ps")
                          if field in device["values"])
        merged.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {values}")
    return merged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args()
    try:
        lines = arguments.source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{arguments.source}: no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text("* fingers merged by layout/merge_fingers.py\n" + "\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
