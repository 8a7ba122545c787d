#!/usr/bin/env python3
# =============================================================================
# size_cells.py    device widths from the gm/ID tables
# =============================================================================
"""Width of each key device for its current and gm/ID, against the netlist.

Each entry names the device in its cell, the current it carries at band 4 and
typical, and the gm/ID chosen for it. The width comes from the current density
that the typical table gives at that gm/ID. The netlist's width is printed
beside it, with the gm/ID that the netlist's width gives at the slow and fast
corners.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gmid  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# cell, instance, device, length, drain current (A), gm/ID (1/V), reason
CHOICES = [
    ("gm_cell", "XI4P", "nfet_01v8_lvt", 1.2, 54e-6, 20.0, "pair near weak inversion, gm several times the cell Gm"),
    ("gm_cell", "XT4P", "nfet_01v8", 2.0, 54e-6, 18.3, "tail at low density for headroom"),
    ("gm_cell", "XCT0", "nfet_01v8", 2.0, 2e-6, 18.3, "cmfb tail, the same in every band"),
    ("integrator", "XMA1", "pfet_01v8_lvt", 2.0, 8e-6, 15.0, "near weak inversion, Gm scales with the band bias"),
    ("sfollow", "XM1", "nfet_03v3_nvt", 0.9, 100e-6, 16.0, "follower, low overdrive"),
    ("peak_cell", "XM1", "nfet_01v8_lvt", 0.5, 20e-6, 16.0, "fast amplifier pair"),
    ("valley_cell", "XM1", "pfet_01v8_lvt", 0.5, 10e-6, 12.5, "amplifier pair with headroom at 1.62 V"),
]


REFERENCE_AMPS = 10e-6  # ibias, into bias_gen's diode XN


def _instance(text, instance, where):
    match = re.search(rf"(?m)^{instance}\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s.*?\bW=([0-9.]+)\s+L=([0-9.]+)", text)
    if not match:
        raise ValueError(f"{where} has no instance {instance} with W and L")
    drain, gate, source, width, length = match.groups()
    return {"drain": drain, "gate": gate, "source": source, "W": float(width), "L": float(length)}


def netlist_device(cell, instance, root=ROOT):
    """Nodes, width and length of an instance in cells/CELL.spice."""
    path = Path(root) / "cells" / f"{cell}.spice"
    return _instance(path.read_text(), instance, path)


def netlist_width(cell, instance, root=ROOT):
    return netlist_device(cell, instance, root)["W"]


def gm_cell_current(instance, root=ROOT):
    """Band-4 drain current of a gm_cell device, from the netlist's mirror ratios.

    ibias enters bias_gen's diode XN, the cell copies it through XB1 and the unity
    PMOS mirror into its diode XB4, and every tail on vbt (or on a segment's
    switched copy of it) scales that by its width. Devices of one length only.
    An input device carries the current of the tail on its source.
    """
    root = Path(root)
    reference = _instance((root / "cells" / "bias_gen.spice").read_text(), "XN", "bias_gen")
    cell = (root / "cells" / "gm_cell.spice").read_text()
    copy, diode = _instance(cell, "XB1", "gm_cell"), _instance(cell, "XB4", "gm_cell")
    line = REFERENCE_AMPS * (copy["W"] / copy["L"]) / (reference["W"] / reference["L"])
    device = _instance(cell, instance, "gm_cell")
    if device["gate"] not in ("vbt",) and not device["gate"].startswith("tg"):
        tails = [name for name in re.findall(r"(?m)^(XT\d+[PN])\s", cell)
                 if _instance(cell, name, "gm_cell")["drain"] == device["source"]]
        if len(tails) != 1:
            raise ValueError(f"gm_cell {instance}: no single tail on its source {device['source']}")
        device = _instance(cell, tails[0], "gm_cell")
    if device["L"] != diode["L"]:
        raise ValueError(f"gm_cell {instance}: length {device['L']} differs from the diode's {diode['L']}")
    return line * device["W"] / diode["W"]


def mismatches(root=ROOT):
    """gm_cell choices whose length or current differ from the netlist, one line each."""
    found = []
    for cell, instance, _, length, current, _, _ in CHOICES:
        if cell != "gm_cell":
            continue
        device = netlist_device(cell, instance, root)
        if abs(device["L"] - length) > 1e-9:
            found.append(f"{instance}: L = {length} here, {device['L']} in the netlist")
        actual = gm_cell_current(instance, root)
        if abs(actual / current - 1) > 0.02:
            found.append(f"{instance}: {current * 1e6:.1f} uA here, {actual * 1e6:.1f} uA from the netlist")
    return found


def density_at(table, device, length, gm_over_id):
    """Current per micron at the given gm/ID, on the falling side of the gm/ID curve."""
    columns = table[(device, length)]
    ratio, density = columns["gm_over_id"], columns["id_per_um"]
    peak = int(np.argmax(ratio))
    falling_ratio, falling_density = ratio[peak:], density[peak:]
    if not falling_ratio.min() <= gm_over_id <= falling_ratio.max():
        raise ValueError(f"{device} L={length}: gm/ID {gm_over_id} is outside {falling_ratio.min():.1f} to {falling_ratio.max():.1f}")
    order = np.argsort(falling_ratio)
    return float(np.interp(gm_over_id, falling_ratio[order], falling_density[order]))


def ratio_at(table, device, length, density):
    columns = table[(device, length)]
    return float(np.interp(density, columns["id_per_um"], columns["gm_over_id"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/sizing", help="folder of gmid_CORNER.csv")
    args = parser.parse_args(argv)
    tables = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = Path(args.tables) / f"gmid_{corner}.csv"
        if not path.is_file():
            print(f"size_cells: {path} is missing; run sizing/gmid.py first", file=sys.stderr)
            return 1
        tables[corner] = gmid.read(path)

    print(f"{'cell':<12} {'device':<6} {'type':<14} {'L':>4} {'I uA':>6} {'gm/ID':>6} {'W calc':>7} {'W net':>6}"
          f" {'gm/ID ss':>8} {'gm/ID ff':>8}  reason")
    for cell, instance, device, length, current, target, reason in CHOICES:
        width = current / density_at(tables["tt"], device, length, target)
        actual = netlist_width(cell, instance)
        slow = ratio_at(tables["ss_cold"], device, length, current / actual)
        fast = ratio_at(tables["ff_hot"], device, length, current / actual)
        print(f"{cell:<12} {instance:<6} {device:<14} {length:>4g} {current * 1e6:>6.1f} {target:>6.1f} {width:>7.1f}"
              f" {actual:>6.1f} {slow:>8.1f} {fast:>8.1f}  {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
