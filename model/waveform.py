#!/usr/bin/env python3
# ================================================================
# waveform.py    ideal ladder response to the tuning square wave
# ================================================================
"""Ideal ladder states under the tuning square wave, as bench stimuli.

The ladder is the doubly terminated 0.5 dB Chebyshev of the filter in
units where Gm = 1, with capacitors in units of Gm/omega_p and
f_c = 1.105 f_p. The square wave steps from 0 to +200 mV differential at
f0, rising at t = 0. Each state is the periodic steady state for each
requested ratio f_c/f0. The chain benches drive the output node's own
cells from node 3, so they take node 3's waveform.
"""

import argparse
import math
import pathlib
import sys

import numpy as np
from scipy.linalg import expm

# ----------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------
CAPACITORS = (1.682, 2.378, 2.378, 1.682)
CUTOFF_OVER_POLE = 1.105
STEP_V = 0.2
CLOCK_HZ = 35.328e6


def target_hz(band):
    """Tuning frequency f0 of a band, 35.328 MHz / 2^(5 - band)."""
    if band not in range(5):
        raise ValueError(f"band must be 0 to 4, got {band!r}")
    return CLOCK_HZ / 2 ** (5 - band)


def state_matrices():
    """A and B of x' = A x + B vin, x = (n1, s2, n3, out), time in 1/omega_p."""
    c1, c2, c3, c4 = CAPACITORS
    a = np.array([
        [-1 / c1, -2 / c1, 0, 0],
        [1 / c2, 0, -1 / c2, 0],
        [0, 2 / c3, 0, -1 / c3],
        [0, 0, 2 / c4, -1 / c4],
    ])
    b = np.array([2 / c1, 0, 0, 0])
    return a, b


STATES = {"n1": 0, "s2": 1, "n3": 2, "out": 3}


def periodic_state(ratio, points=256, state="out"):
    """One differential state over one period, steady state, sampled at k T / points.

    Returns (phase, values) with phase in units of the period T = 1/f0.
    """
    if state not in STATES:
        raise ValueError(f"state must be one of {', '.join(STATES)}, got {state!r}")
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"ratio f_c/f0 must be a positive number, got {ratio!r}")
    if points < 8 or points % 2:
        raise ValueError("points must be an even number of at least 8")
    a, b = state_matrices()
    identity = np.eye(4)

    # one period in units of 1/omega_p
    period = 2 * math.pi * ratio / CUTOFF_OVER_POLE
    step = period / points
    phi = expm(a * step)
    gamma = np.linalg.solve(a, (phi - identity) @ b)

    # steady state at the rising edge
    half = points // 2
    phi_half = np.linalg.matrix_power(phi, half)
    gamma_half = sum(np.linalg.matrix_power(phi, k) for k in range(half)) @ gamma
    x0 = np.linalg.solve(identity - phi_half @ phi_half, phi_half @ gamma_half * STEP_V)

    index = STATES[state]
    values = np.empty(points + 1)
    x = x0
    for k in range(points + 1):
        values[k] = x[index]
        drive = STEP_V if k < half else 0.0
        x = phi @ x + gamma * drive
    return np.arange(points + 1) / points, values


def periodic_output(ratio, points=256):
    """Differential output over one period, steady state."""
    return periodic_state(ratio, points, "out")


def peak_valley(ratio, points=2048):
    """Differential peak and valley at steady state, in volts."""
    _, out = periodic_output(ratio, points)
    return out.max(), out.min()


# ----------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------
def segments_waveform(ratios, periods, points, state="out"):
    """Concatenated steady-state periods, `periods` of each ratio in turn."""
    times, values = [], []
    for index, ratio in enumerate(ratios):
        phase, out = periodic_state(ratio, points, state)
        for period in range(periods):
            start = index * periods + period
            # the first sample of each period repeats the last of the one before
            first = 0 if not times else 1
            times.extend(start + phase[first:])
            values.extend(out[first:])
    return np.array(times), np.array(values)


def pwl_text(times, values, band, sign):
    """PWL pairs for one leg; time in seconds at a band, else in units of tper."""
    pairs = []
    for time, value in zip(times, values):
        leg = sign * value / 2
        if band is None:
            pairs.append(f"{{{time:.6f}*tper}} {leg:.7f}")
        else:
            pairs.append(f"{time / target_hz(band):.6e} {leg:.7f}")
    lines = []
    for start in range(0, len(pairs), 6):
        lines.append("+ " + "  ".join(pairs[start:start + 6]))
    return "\n".join(lines)


SOURCE_NAMES = {"out": ("vwave", "wave_"), "n3": ("vn3", "n3")}


def write_periodic_stimulus(path, ratio, points, state="out"):
    """One steady-state period of a state, repeated, as a function of time.

    Each leg is a B source whose pwl() takes the phase time/tper wrapped into
    one period, in series with a source that carries half of a differential
    ac drive. Unlike a PWL source, the function's corners set no breakpoints,
    so the simulator steps on the circuit's own error and not on every sample.
    """
    if state not in SOURCE_NAMES:
        raise ValueError(f"no stimulus is written for state {state!r}")
    phase, values = periodic_state(ratio, points, state)
    if abs(values[0] - values[-1]) > 1e-9:
        raise ValueError("the state does not close on itself over one period")
    header = [
        f"* tuning-wave ladder state {state}, ratio f_c/f0 {ratio:g}, one steady-state period of "
        f"{points} points, repeated",
        "* phase in units of the tuning period, .param tper must be set by the deck",
    ]
    source, node = SOURCE_NAMES[state]
    body = []
    for name, net, sign in ((f"{source}_p", f"{node}p", 1), (f"{source}_n", f"{node}n", -1)):
        pairs = [f"{p:.6f}, {sign * v / 2:.7f}" for p, v in zip(phase, values)]
        body.append(f"{name} {net} {net}_wave AC {0.5 * sign:g}")
        body.append(f"b{name[1:]} {net}_wave vcm V = pwl(time/{{tper}} - floor(time/{{tper}}),")
        for start in range(0, len(pairs), 6):
            tail = "," if start + 6 < len(pairs) else ")"
            body.append("+ " + ",  ".join(pairs[start:start + 6]) + tail)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header + body) + "\n")
    return phase, values


def write_stimulus(path, ratios, periods, points, band=None, state="out"):
    if state not in SOURCE_NAMES:
        raise ValueError(f"no stimulus is written for state {state!r}")
    times, values = segments_waveform(ratios, periods, points, state)
    header = [
        f"* tuning-wave ladder state {state}, ratios f_c/f0 " + " ".join(f"{r:g}" for r in ratios)
        + f", {periods} periods each, {points} points a period",
    ]
    if band is None:
        header.append("* times in units of the tuning period, .param tper must be set by the deck")
    source, node = SOURCE_NAMES[state]
    body = []
    # each leg also carries half of a differential ac drive for the .ac runs
    for name, net, sign in ((f"{source}_p", f"{node}p", 1), (f"{source}_n", f"{node}n", -1)):
        body.append(f"{name} {net} vcm AC {0.5 * sign:g} PWL(")
        body.append(pwl_text(times, values, band, sign))
        body.append("+ )")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header + body) + "\n")
    return times, values


# ----------------------------------------------------------------
# Command line
# ----------------------------------------------------------------
# name: (ratio, points a period, state), each one period repeated
BENCH_STIMULI = {
    "node3.spice": (1.0, 128, "n3"),
}


def positive_float(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"not a positive number: {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the ideal ladder's tuning-wave output as PWL sources.")
    parser.add_argument("--ratio", type=positive_float, nargs="+", default=[1.0],
                        help="f_c/f0 of each segment, in order")
    parser.add_argument("--periods", type=int, default=6, help="periods of each segment")
    parser.add_argument("--points", type=int, default=128, help="samples a period")
    parser.add_argument("--state", choices=sorted(SOURCE_NAMES), default="out",
                        help="ladder state to write")
    parser.add_argument("--band", type=int, choices=range(5),
                        help="write times in seconds for this band, else in units of tper")
    parser.add_argument("--output", default="build/waveforms/tuning.pwl")
    parser.add_argument("--all", action="store_true",
                        help="write every stimulus that the benches include into --out")
    parser.add_argument("--out", default="build/waveforms", help="folder for --all")
    args = parser.parse_args(argv)
    if args.periods < 1:
        parser.error("periods must be at least 1")

    if args.all:
        for name, (ratio, points, state) in BENCH_STIMULI.items():
            write_periodic_stimulus(pathlib.Path(args.out) / name, ratio, points, state)
        return 0

    write_stimulus(args.output, args.ratio, args.periods, args.points, args.band, args.state)
    for ratio in args.ratio:
        peak, valley = peak_valley(ratio)
        print(f"ratio {ratio:g}: peak {peak * 1e3:.3f} mV, valley {valley * 1e3:.3f} mV, "
              f"peak/valley {peak / valley:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
