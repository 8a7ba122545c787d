#!/usr/bin/env python3
# =============================================================================
# model.py    block simulations of the loop model and its figures
# =============================================================================
"""Simulates the loop's blocks at one corner and prints the model's figures."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import waveform  # noqa: E402
from benches import loop_post, measure  # noqa: E402
from sizing import ladder as sizing  # noqa: E402

DECKS = ROOT / "benches"
TOP_MARGIN_V = 0.35
COARSE_MV = (800, 1000, 1100, 1200, 1300)
FINE_STEP_MV = 20
FINE_PASSES = 2
COARSE_POINTS = 40
FINE_POINTS = 60
HARMONIC_SPAN = 20
WAVE_PERIODS = 6
MEASURE_PERIODS = 2
CHAIN_COPIES = 12
CELL_COPIES = 16
DETECTOR_COPIES = 12
SEEDS = {"offsets": 101, "detectors": 102}
STATES = ("node1", "state2", "node3", "output")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ECHO = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def inline(path, written=None):
    """Lines of a deck with every .include replaced by the file's own lines.

    An include that is not beside the deck is looked for in written, the
    folder of the stimuli that this bench writes itself.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if match:
            included = path.parent / match[1]
            if not included.is_file() and written is not None:
                included = Path(written) / match[1]
            lines.append(f"* {line.strip()}")
            lines.extend(inline(included, written))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def substitute(lines, params, variables):
    """Sets .param NAME and control-block 'set NAME' lines; each name must be there."""
    found = set()
    result = []
    for line in lines:
        param = re.match(r"\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        setting = re.match(r"\s*set\s+(\w+)\s*=", line)
        if param and param[1] in params:
            line = f".param {param[1]} = {params[param[1]]}"
            found.add(param[1])
        elif setting and setting[1] in variables:
            line = f"set {setting[1]} = {variables[setting[1]]}"
            found.add(setting[1])
        result.append(line)
    missing = (set(params) | set(variables)) - found
    if missing:
        raise BenchError(f"the deck sets no {', '.join(sorted(missing))}")
    return result


def header_text(corner, seed=None):
    """The corner's header, with the kit's mismatch switched on under a seed."""
    text = corner["header"].read_text()
    if seed is None:
        return text
    text, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
    if count != 1 or seeds != 1:
        raise BenchError("the header has no single mismatch switch and seed to set")
    return text


def compose(template, corner, params=None, variables=None, seed=None):
    """A runnable deck: the template's title, the corner's header and cells, the body.

    The header's parameters are repeated at the end, so that they override
    the template's own defaults, as for the plain decks of the sign-off.
    """
    lines = substitute(inline(DECKS / template, corner["folder"]), params or {}, variables or {})
    header = header_text(corner, seed)
    overrides = [line for line in header.splitlines() if re.match(r"\.param\s", line, re.IGNORECASE)]
    return "\n".join([lines[0], header, f'.include "{corner["netlist"]}"'] + lines[1:] + overrides) + "\n"


def simulate(name, text, corner):
    """Runs one deck in the run folder and returns its echoed figures."""
    folder = corner["folder"]
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"(?i)\berror\s*:|\bfatal\b|simulation\(s\) aborted|doAnalyses: ", text):
        raise BenchError(f"{name}: ngspice failed (exit {status}), see {log}")
    figures = {}
    for line in text.splitlines():
        match = ECHO.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


# -----------------------------------------------------------------------------
# Corner
# -----------------------------------------------------------------------------

def environment():
    try:
        corner = {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "band": int(float(os.environ["SIGNOFF_BAND"])),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdd_dig": float(os.environ.get("SIGNOFF_VDD_DIG", os.environ["SIGNOFF_VDD"])),
            "process": os.environ.get("SIGNOFF_PROCESS", ""),
            "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
            "closed_loop": int(float(os.environ.get("SIGNOFF_CLOSED_LOOP", "1"))),
            "cap_scale": float(os.environ.get("SIGNOFF_CAP_SCALE", "1.0")),
        }
    except (KeyError, ValueError) as error:
        raise BenchError(f"missing or bad environment ({error})") from None
    for key in ("header", "netlist"):
        if not corner[key].is_file():
            raise BenchError(f"{corner[key]}: no such file")
    corner["folder"].mkdir(parents=True, exist_ok=True)
    return corner


# -----------------------------------------------------------------------------
# Block simulations
# -----------------------------------------------------------------------------

def figure(figures, name):
    if name not in figures:
        raise BenchError(f"no figure {name} in the simulation's output")
    value = figures[name]
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is not finite")
    return value


def responses(corner, millivolts, points, held_mv=0):
    """Normal-mode responses at V_ctrl values in mV, and the figures at held_mv."""
    variables = {"vctrl_list": "( " + " ".join(str(mv) for mv in millivolts) + " )",
                 "points": points, "held_mv": held_mv,
                 "fstop": f"{HARMONIC_SPAN * loop.target_hz(corner['band']):.6g}"}
    name = f"response_{'held' if held_mv else 'coarse'}"
    found = simulate(name, compose("model_response.sp", corner, {"cap_scale": corner["cap_scale"]}, variables),
                     corner)
    held = figure(found, "held_first_mv")
    if abs(held - millivolts[0]) > 0.1:
        raise BenchError(f"V_ctrl held at {held:.4f} mV, not {millivolts[0]} mV")
    result = {}
    for mv in millivolts:
        data = measure.read_wrdata(corner["folder"] / f"response_{mv}", ["re_d", "im_d"])
        result[mv] = (data["frequency"], data["re_d"] + 1j * data["im_d"])
    return found, result


def ladder_points(result, f0):
    """Cutoff and the error for a 1 V square wave at each V_ctrl."""
    vctrl, cutoffs, errors = [], [], []
    for mv, (freq, response) in sorted(result.items()):
        vctrl.append(mv / 1000)
        cutoffs.append(measure.cutoff(freq, np.abs(response)))
        errors.append(loop.error_of(loop.square_wave_output(freq, response, f0)[1]))
    return np.array(vctrl), np.array(cutoffs), np.array(errors)


def ratio_at(result, f0, vctrl):
    """Small-signal fundamental over DC for an ideal square wave, interpolated at a V_ctrl."""
    millivolts = sorted(result)
    ratios = [loop.fundamental_over_dc(*result[mv], f0) for mv in millivolts]
    return float(PchipInterpolator(np.array(millivolts) / 1000, ratios)(vctrl))


def wave(corner, vset, f0):
    """Tuning-mode transient of the ladder and chain at vset: e, the wave, the chain's current."""
    simulate("wave", compose("model_wave.sp", corner, dict(cap_scale=corner["cap_scale"], vset=f"{vset:.6f}"),
                             {"periods": WAVE_PERIODS}), corner)
    data = measure.read_wrdata(corner["folder"] / "wave.txt", ["vd", "vin", "iint"])
    time, period = data["time"], 1 / f0
    end = time[-1]
    if end < WAVE_PERIODS * period * (1 - 1e-6):
        raise BenchError(f"the tuning-wave transient ended at {end:g} s")
    start = end - MEASURE_PERIODS * period
    window = time >= start
    output = data["vd"][window]
    return {
        "peak": float(output.max()),
        "valley": float(output.min()),
        "error_mv": 1e3 * loop.error_of(output),
        "ratio": measure.fundamental_over_dc(time, data["vd"], f0, end - period),
        "amplitude": 2 * measure.average(time, data["vin"], end - period, end),
        "current": measure.average(time, data["iint"], start, end),
    }


def chain_gain(corner, vset, peak, valley):
    """The chain's current for each volt of e, and the ladder's offset transimpedances."""
    found = simulate("gain", compose("model_gain.sp", corner, dict(cap_scale=corner["cap_scale"],
                                                                  vset=f"{vset:.6f}", peak=f"{peak:.6f}",
                                                                  valley=f"{valley:.6f}")), corner)
    gain = 1e-6 * figure(found, "chain_gain_us")
    if gain <= 0:
        raise BenchError(f"the chain integrates the wrong way ({gain * 1e6:.3g} uS)")
    return gain, [1e3 * figure(found, f"z_{state}_kohm") for state in STATES]


def offsets(corner, vset, peak, valley, gain):
    """Offsets at e of the chains' followers, string and integrator, and the cells' offset currents."""
    found = simulate("offsets", compose("model_offsets.sp", corner, dict(vset=f"{vset:.6f}", peak=f"{peak:.6f}",
                                                                        valley=f"{valley:.6f}"),
                                        seed=SEEDS["offsets"]), corner)
    chains = np.array([figure(found, f"chain_current_na_{k}") for k in range(1, CHAIN_COPIES + 1)])
    cells = np.array([figure(found, f"cell_current_na_{k}") for k in range(1, CELL_COPIES + 1)])
    return 1e-9 * chains / gain * 1e3, 1e-9 * cells


def detectors(corner, f0):
    """Spread of group V's valley and peak cells, in mV, over their read window."""
    waveform.write_stimulus(corner["folder"] / "wave.pwl", (1.0,), 3, 256, state="out")
    simulate("detectors", compose("model_detectors.sp", corner, seed=SEEDS["detectors"]), corner)
    names = [f"hv{k}" for k in range(1, DETECTOR_COPIES + 1)] + [f"hp{k}" for k in range(1, DETECTOR_COPIES + 1)]
    data = measure.read_wrdata(corner["folder"] / "detectors.txt", names)
    time, period = data["time"], 1 / f0
    held = np.array([measure.average(time, data[name], 0.75 * period, 1.75 * period) for name in names])
    valleys, peaks = held[:DETECTOR_COPIES], held[DETECTOR_COPIES:]
    return 1e3 * np.std(valleys, ddof=1), 1e3 * np.std(peaks, ddof=1)


def closed_loop(corner):
    """Tuned cutoff error of one run of the loop bench's own deck through this netlist."""
    folder = corner["folder"] / "loop"
    folder.mkdir(exist_ok=True)
    inner = dict(corner, folder=folder)
    simulate("loop", compose("loop.sp", inner), inner)
    found = loop_post.figures(folder, corner["band"], corner["vdd"], corner["vdd_dig"])
    return found["cutoff_error_pct"]


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def cells_per_state():
    """Number of cells that drive each state, from the ladder's netlist."""
    cells_in, _ = sizing.read_netlist(ROOT / "netlist" / "ladder.spice")
    return np.abs(cells_in).sum(axis=1)


def small_signal_lock(points, preset, band):
    """V_ctrl where the ideal square wave's error through the response falls through zero."""
    start = float(points.vctrl[0])
    model = loop.Loop(points, band, 1.0, start, 1e3 * float(points.error(start)), float(points.vctrl[-1]), preset)
    found = model.lock_v()
    if found is None:
        raise BenchError("the ladder's error has no zero between "
                         f"{points.vctrl[0]:.3f} and {points.vctrl[-1]:.3f} V")
    return found


def run(corner):
    band = corner["band"]
    f0 = loop.target_hz(band)
    top = corner["vdd"] - TOP_MARGIN_V
    top_mv = int(math.floor(top * 1000))
    figures = {}

    # ladder's response over the V_ctrl range, then around its small-signal lock
    coarse_mv = [mv for mv in COARSE_MV if mv < top_mv - FINE_STEP_MV] + [top_mv]
    found, coarse = responses(corner, coarse_mv, COARSE_POINTS)
    preset = figure(found, "vpreset_v")
    probe = small_signal_lock(loop.Ladder(*ladder_points(coarse, f0)), preset, band)
    for _ in range(FINE_PASSES):
        center_mv = min(int(round(probe * 1000)), top_mv)
        fine_mv = sorted({min(center_mv + step, top_mv) for step in (-FINE_STEP_MV, 0, FINE_STEP_MV)})
        held, fine = responses(corner, fine_mv, FINE_POINTS, held_mv=center_mv)

        # coarse points inside the fine span would bend the slopes at lock
        points = {mv: value for mv, value in coarse.items() if abs(mv - center_mv) > 2 * FINE_STEP_MV}
        points.update(fine)
        ladder = loop.Ladder(*ladder_points(points, f0))
        probe = small_signal_lock(ladder, preset, band)
        if abs(probe * 1000 - center_mv) <= FINE_STEP_MV:
            break
    else:
        raise BenchError(f"the small-signal lock at {probe:.4f} V lies outside the fine points")

    # tuning wave and chain at the small-signal lock
    tuning = wave(corner, probe, f0)
    gain, transimpedances = chain_gain(corner, probe, tuning["peak"], tuning["valley"])
    seen_mv = 1e3 * tuning["current"] / gain
    model = loop.Loop(ladder, band, tuning["amplitude"], probe, seen_mv, top, preset)
    # A loop with no lock in the usable range ends at one end of it, and only
    # its cutoff there is given.
    lock = model.lock_v()
    figures["locked"] = int(lock is not None)
    if lock is None:
        rest = model.rest_v()
        figures.update({"vpreset_v": preset, "vctrl_small_signal_v": probe, "vctrl_rest_v": rest,
                        "cutoff_error_pct": model.cutoff_error_pct(rest)})
        return figures
    edge = ladder.dead_zone_edge(lock)
    sensitivity = ladder.sensitivity_pct_per_v(lock)
    slope = model.slope_mv_per_pct(lock)
    small_signal_mv = 1e3 * tuning["amplitude"] * float(ladder.error(probe))
    figures.update({
        "vpreset_v": preset,
        "vctrl_small_signal_v": probe,
        "vctrl_lock_v": lock,
        "dead_zone_edge_v": edge,
        "sens_pct_per_v": sensitivity,
        "slope_mv_per_pct": slope,
        "wave_amplitude_mv": 1e3 * tuning["amplitude"],
        "tuning_ratio": tuning["ratio"],
        "small_signal_ratio": ratio_at(points, f0, probe),
        "ladder_large_signal_pct": (tuning["error_mv"] - small_signal_mv) / -slope,
        "chain_error_pct": (seen_mv - tuning["error_mv"]) / -slope,
        "chain_gain_us": 1e6 * gain,
    })
    figures["cutoff_error_pct"] = model.cutoff_error_pct(lock)

    # settling, drift and noise
    hold = 1e-12 * abs(figure(held, "hold_pf"))
    leak = 1e-12 * figure(held, "hold_leak_pa")
    delay = loop.READ_DELAY_PERIODS + loop.group_delay_periods(*points[center_mv], f0)
    per_period = loop.loop_gain(gain, model.slope_mv_per_v(lock) / 1e3, hold, band)
    figures.update({"hold_pf": hold * 1e12, "hold_leak_pa": leak * 1e12, "loop_delay_periods": delay,
                    "loop_tau_periods": 1 / per_period})
    figures["settle_cycles"] = loop.settle_cycles(per_period, delay, preset, lock, band)
    figures["drift_pct"] = loop.drift_pct(leak, hold, sensitivity)
    noise = measure.read_wrdata(corner["folder"] / "noise.txt", ["onoise_spectrum"])
    figures["noise_uv"] = 1e6 * measure.integrated_noise(noise["frequency"], noise["onoise_spectrum"], 1e3,
                                                         float(ladder.cutoff(lock)))

    # mismatch
    chains_mv, cells_a = offsets(corner, probe, tuning["peak"], tuning["valley"], gain)
    valley_cell_mv, peak_cell_mv = detectors(corner, f0)
    chain_sigma = math.sqrt(np.var(chains_mv, ddof=1)
                            + (valley_cell_mv ** 2 + peak_cell_mv ** 2) * (1 + 1 / loop.PEAK_OVER_VALLEY ** 2))
    counts = cells_per_state()
    ladder_sigma = 1e3 * math.sqrt(float(np.sum(counts * np.square(transimpedances)))) * np.std(cells_a, ddof=1) / 2
    ladder_sigma_e = ladder_sigma * (1 - 1 / loop.PEAK_OVER_VALLEY)
    errors, dead = loop.monte_carlo(model, [chain_sigma, ladder_sigma_e])
    figures.update({
        "chain_sigma_mv": chain_sigma,
        "ladder_offset_sigma_mv": ladder_sigma,
        "mismatch_sigma_pct": math.hypot(chain_sigma, ladder_sigma_e) / abs(slope),
        "yield_pct": loop.yield_pct(errors, dead),
        "dead_zone_draws": int(np.count_nonzero(dead)),
    })

    # closed loop, for the agreement at typical only
    if corner["closed_loop"] and typical(corner):
        transistors = closed_loop(corner)
        figures["closed_loop_cutoff_error_pct"] = transistors
        figures["model_minus_loop_pct"] = figures["cutoff_error_pct"] - transistors
        figures["agreement_pct"] = abs(figures["cutoff_error_pct"] - transistors)
    return figures


def typical(corner):
    """The typical conditions at which the specification compares the model with the transistors."""
    return corner["process"] == "tt" and abs(corner["vdd"] - 1.8) < 1e-6 and abs(corner["temp"] - 27) < 1e-6


def main():
    try:
        corner = environment()
        figures = run(corner)
    except (BenchError, loop.ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["simulation_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
