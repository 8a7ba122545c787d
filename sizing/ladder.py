#!/usr/bin/env python3
# =============================================================================
# ladder.py    prototype, node scaling and capacitors of the ladder
# =============================================================================
"""Doubly terminated C-L-C-L Chebyshev prototype and its gm-C ladder.

An even-order Chebyshev ladder can only be terminated in R_L/R_S = tanh^2(beta/4).
Setting that ratio to exactly 1/2 fixes the ripple at 0.5115 dB, and the
standard element formulas then give the prototype below.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ORDER = 4
LOAD_RATIO = 0.5  # R_L / R_S
CLOCK_HZ = 35.328e6
GM_BAND4 = 168.75e-6
MIM_FARADS_PER_UM2 = 2e-15  # typical sky130_fd_pr__cap_mim_m3_1, with its 0.15 um edge growth
MIM_EDGE_UM = 0.15
NEXT_STAGE_FARADS = 0.2e-12  # per leg, the specified nominal load on outp and outn

# -----------------------------------------------------------------------------
# Cells into each state
# -----------------------------------------------------------------------------
# Rows are the states (node 1, state 2, node 3, output), columns the sources
# (input, node 1, state 2, node 3, output). The sign says how the source enters.
STATES = ("node1", "state2", "node3", "output")
CELLS_IN = np.array([
    [2, -1, -2, 0, 0],
    [0, 1, 0, -1, 0],
    [0, 0, 2, 0, -1],
    [0, 0, 0, 2, -1],
], dtype=float)


def ripple_db(load_ratio=LOAD_RATIO):
    """Ripple of the even-order Chebyshev that a load ratio allows."""
    beta = 4 * math.atanh(math.sqrt(load_ratio))
    return 40 / math.log(10) * math.atanh(math.exp(-beta))


def prototype(order=ORDER, load_ratio=LOAD_RATIO):
    """Element values g1..gn (R_S = 1, passband edge 1 rad/s) for the given load ratio."""
    beta = 4 * math.atanh(math.sqrt(load_ratio))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    return g


def scaled_capacitors(g):
    """Capacitors in units of gm/omega_p after node scaling.

    The inductor states are carried at twice the prototype's impedance level,
    so that they take the doubled input and load cells of CELLS_IN.
    """
    return [g[0], 2 * g[1], g[2], 2 * g[3]]


def response(capacitors, cells_in=CELLS_IN, omega=None):
    """Output over input of the gm-C ladder, gm = 1, capacitors in gm/omega_p."""
    omega = np.linspace(1e-4, 1.3, 13001) if omega is None else np.asarray(omega, float)
    feedback, drive = cells_in[:, 1:], cells_in[:, 0]
    diagonal = np.diag(capacitors)
    return omega, np.array([np.linalg.solve(1j * w * diagonal - feedback, drive)[-1] for w in omega])


def figures(capacitors, cells_in=CELLS_IN):
    """DC gain, ripple up to the passband edge, f_c/f_p and phase lag at f_c."""
    omega, h = response(capacitors, cells_in)
    dc = abs(np.linalg.solve(-cells_in[:, 1:], cells_in[:, 0])[-1])
    level = 20 * np.log10(abs(h) / dc)
    below = np.nonzero(level < -3)[0]
    if not below.size:
        raise ValueError("the response never falls 3 dB")
    edge = below[0]
    cutoff = np.interp(-3, [level[edge], level[edge - 1]], [omega[edge], omega[edge - 1]])
    passband = level[omega <= 1.0]
    lag = -np.degrees(np.unwrap(np.angle(h[: edge + 1])))[-1]
    return {"dc_gain": dc, "ripple_db": passband.max() - passband.min(), "fc_over_fp": cutoff, "lag_deg": lag}


def passband_edge(capacitors, cells_in=CELLS_IN):
    """Highest frequency at which the gain is back at its DC level.

    An even-order Chebyshev starts at the bottom of its ripple, so that is
    where its passband ends.
    """
    omega, h = response(capacitors, cells_in)
    dc = abs(np.linalg.solve(-cells_in[:, 1:], cells_in[:, 0])[-1])
    inside = np.nonzero(abs(h) >= dc * (1 - 1e-9))[0]
    return float(omega[inside[-1]])


# -----------------------------------------------------------------------------
# Reading the ladder netlist
# -----------------------------------------------------------------------------
LEGS = {"input": ("inp", "inn"), "node1": ("n1p", "n1n"), "state2": ("s2p", "s2n"),
        "node3": ("n3p", "n3n"), "output": ("outp", "outn")}


def _state_of(positive, negative):
    """The state and the sign of a cell input or output pair of nodes."""
    for name, (p, n) in LEGS.items():
        if (positive, negative) == (p, n):
            return name, 1
        if (positive, negative) == (n, p):
            return name, -1
    raise ValueError(f"nodes {positive} {negative} are no state of the ladder")


def _value(text, cap_scale=1.0):
    text = text.strip("{}")
    text = text.replace("sqrt(cap_scale)", repr(math.sqrt(cap_scale))).replace("cap_scale", repr(cap_scale))
    if not re.fullmatch(r"[0-9.eE+\-*/() ]+", text):
        raise ValueError(f"unreadable value {text!r}")
    return float(eval(text))  # digits and arithmetic only, checked above


def _farads(text):
    match = re.fullmatch(r"([0-9.]+)([fpn]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9}[match[2]]


def read_netlist(path):
    """Cells into each state and differential node capacitance, from the ladder's netlist.

    Returns (cells_in, capacitance in farads per state). A node's capacitance
    is its MIM capacitor, the cells' own share noted beside it, a quarter of
    every single-ended capacitor (a pair of them, one on each leg, is worth
    half of one across the legs), and on the output half the next stage's
    load per leg.
    """
    text = Path(path).read_text()
    body = re.search(r"(?ms)^\.subckt ladder\b.*?^\.ends", text)
    if not body:
        raise ValueError(f"{path}: no subcircuit ladder")
    lines = re.sub(r"\n\+", " ", body[0]).split("\n")
    # A cell's input may reach its state through a series resistor: follow it.
    through = {}
    for line in lines:
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0][0].upper() == "X" and words[3].startswith("sky130_fd_pr__res_"):
            ends = [word for word in words[1:3] if any(word in legs for legs in LEGS.values())]
            if len(ends) != 1:
                raise ValueError(f"{words[0]}: a resistor must join one ladder state to one cell input")
            other = words[2] if ends[0] == words[1] else words[1]
            if other in through:
                raise ValueError(f"{words[0]}: {other} is reached by two resistors")
            through[other] = ends[0]
    cells_in = np.zeros((len(STATES), 5))
    capacitance = np.zeros(len(STATES))
    index = {name: position for position, name in enumerate(STATES)}
    columns = {"input": 0, "node1": 1, "state2": 2, "node3": 3, "output": 4}
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "X" and words[-1] == "gm_cell":
            source, sign_in = _state_of(through.get(words[1], words[1]), through.get(words[2], words[2]))
            target, sign_out = _state_of(words[3], words[4])
            if target == "input":
                raise ValueError(f"{words[0]} drives the input")
            cells_in[index[target], columns[source]] += sign_in * sign_out
        elif kind == "X" and "cap_mim_m3_1" in line:
            target, _ = _state_of(words[1], words[2])
            size = dict(re.findall(r"\b([WL])=(\S+)", line))
            if set(size) != {"W", "L"}:
                raise ValueError(f"{words[0]}: MIM capacitor without W and L")
            area = (_value(size["W"]) + MIM_EDGE_UM) * (_value(size["L"]) + MIM_EDGE_UM)
            cells = re.search(r"after (\d+(?:\.\d+)?) fF of cells", line)
            if not cells:
                raise ValueError(f"{words[0]}: the cells' share of the node is not noted")
            capacitance[index[target]] += area * MIM_FARADS_PER_UM2 + float(cells[1]) * 1e-15
        elif kind == "C":
            for node in words[1:3]:
                for name, legs in LEGS.items():
                    if node in legs and name != "input":
                        capacitance[index[name]] += _farads(words[3]) / 4
    capacitance[index["output"]] += NEXT_STAGE_FARADS / 2
    if not np.all(capacitance > 0):
        raise ValueError(f"{path}: a state has no capacitor")
    return cells_in, capacitance


def farads(capacitors, gm=GM_BAND4, band=4):
    """Physical capacitors for a cell gm at the given band."""
    fc = CLOCK_HZ / 2 ** (5 - band)
    g = prototype()
    omega_p = 2 * math.pi * fc / figures(scaled_capacitors(g))["fc_over_fp"]
    return [c * gm / omega_p for c in capacitors]


def mim_sides(cells_farads, gm=GM_BAND4, wire_farads=15e-15, detector_farads=40e-15):
    """Side of each square MIM node capacitor, in um, after the cells' own capacitance.

    cells_farads holds the cells' differential capacitance on each state, measured
    with every segment on. The wire loads and detector inputs are single-ended, one
    on each leg, so each pair is worth half of one across the legs.
    """
    sides = []
    for name, total, cells in zip(STATES, farads(scaled_capacitors(prototype()), gm), cells_farads):
        rest = total - cells - wire_farads / 2
        if name == "output":
            rest -= detector_farads / 2 + NEXT_STAGE_FARADS / 2
        if rest <= 0:
            raise ValueError(f"{name}: the cells alone carry {cells * 1e15:.0f} fF of {total * 1e15:.0f} fF")
        sides.append(math.sqrt(rest / MIM_FARADS_PER_UM2) - MIM_EDGE_UM)
    return sides


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gm", type=float, default=GM_BAND4, help="cell gm at band 4, siemens")
    parser.add_argument("--cells-ff", help="cells' capacitance on the four states, fF, comma separated")
    args = parser.parse_args(argv)
    if not 1e-6 < args.gm < 1e-2:
        parser.error(f"gm {args.gm} S is outside 1 uS .. 10 mS")
    cells = None
    if args.cells_ff:
        try:
            cells = [float(x) * 1e-15 for x in args.cells_ff.split(",")]
        except ValueError:
            parser.error(f"unreadable --cells-ff {args.cells_ff!r}")
        if len(cells) != len(STATES):
            parser.error(f"--cells-ff needs {len(STATES)} values")

    g = prototype()
    caps = scaled_capacitors(g)
    result = figures(caps)
    print(f"design ripple_db   = {ripple_db():.4f}")
    print(f"prototype g        = {', '.join(f'{x:.4f}' for x in g)}")
    print(f"capacitors gm/wp   = {', '.join(f'{x:.4f}' for x in caps)}")
    print(f"cells into states  = {', '.join(f'{name} {int(abs(row).sum())}' for name, row in zip(STATES, CELLS_IN))}")
    print(f"total cells        = {int(abs(CELLS_IN).sum())}")
    print(f"dc gain            = {result['dc_gain']:.4f}")
    print(f"ripple_db          = {result['ripple_db']:.4f}")
    print(f"fc_over_fp         = {result['fc_over_fp']:.4f}")
    print(f"lag at fc, deg     = {result['lag_deg']:.1f}")
    pf = farads(caps, args.gm)
    print(f"capacitors pF      = {', '.join(f'{x * 1e12:.3f}' for x in pf)} (total {sum(pf) * 1e12:.2f})")
    if cells:
        print(f"mim sides um       = {', '.join(f'{x:.2f}' for x in mim_sides(cells, args.gm))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
