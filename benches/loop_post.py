#!/usr/bin/env python3
# =============================================================================
# loop_post.py    figures of the closed-loop bench
# =============================================================================
"""Reads what benches/loop.sp wrote in its run folder and prints the figures."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

CLOCK_HZ = 35.328e6
HD3_HZ = 1e6
STABILITY_PERIODS = 16
MODE_PERIODS = 8


def schedule(folder, band):
    """Tuning period and target of the band, and the sine's start that the deck wrote."""
    ratio = 2 ** (5 - band)
    written = measure.read_wrdata(folder / "schedule.txt", ["v(hd3_start)"])
    return {"period": ratio / CLOCK_HZ, "hd3": float(written["v(hd3_start)"][0]), "target": CLOCK_HZ / ratio}


def response(folder, name):
    data = measure.read_wrdata(folder / name, ["gain"])
    return data["frequency"], data["gain"]


def figures(folder, band, vdd, vdd_dig):
    times = schedule(folder, band)
    found = {}

    # tuning and hold
    tran = measure.read_wrdata(folder / "tran.txt", ["v(vdd)", "v(xdut.vctrl)", "v(busy)", "v(outp)", "v(outn)",
                                                       "i(vdd)", "i(vdd_dig)", "v(xdut.sel_p)", "v(xdut.rst_pa)",
                                                       "v(xdut.rst_pb)", "v(xdut.sel_v)", "v(xdut.rst_va)",
                                                       "v(xdut.rst_vb)", "v(xdut.vcm)", "v(xdut.preset)",
                                                       "v(xdut.sq)", "v(xdut.fp)", "v(xdut.fn)"])
    time, vctrl = tran["time"], tran["v(xdut.vctrl)"]
    powered = measure.first_crossing(time, tran["v(vdd)"], 0.9 * vdd)
    freeze = measure.crossings(time, tran["v(busy)"], vdd_dig / 2, "fall")
    if not freeze.size:
        raise measure.MeasureError("busy never falls: the tuning phase did not end")
    freeze = float(freeze[-1])
    final = measure.value_at(time, vctrl, freeze)
    found["vctrl_freeze_v"] = final
    found["settle_cycles"] = measure.clock_cycles(powered, measure.settle_time(time[time <= freeze], vctrl[time <= freeze],
                                                                               final, 0.01, powered), CLOCK_HZ)
    found["vctrl_ripple_pct"] = measure.window_ripple_pct(time, vctrl, freeze, STABILITY_PERIODS * times["period"])

    # output common mode from the end of the last preset to the freeze
    ends = measure.crossings(time, tran["v(xdut.preset)"], vdd / 2, "fall")
    ends = ends[ends < freeze]
    if not ends.size:
        raise measure.MeasureError("the preset never ends before the freeze")
    common = (tran["v(outp)"] + tran["v(outn)"]) / 2 - tran["v(xdut.vcm)"]
    found["cm_excursion_mv"] = 1e3 * measure.largest_excursion(time, common, float(ends[-1]), freeze)

    # ladder input's high level against vcm +- vdd/18 of the bias divider
    high = measure.settled_high_level(time, tran["v(xdut.fp)"] - tran["v(xdut.fn)"], tran["v(xdut.sq)"], vdd / 2,
                                      freeze - MODE_PERIODS * times["period"], freeze)
    found["wave_high_error_pct"] = (high / (vdd / 9) - 1) * 100

    # supply power over the last 16 tuning periods
    start, end = freeze - STABILITY_PERIODS * times["period"], freeze
    found["power_mw"] = 1e3 * (vdd * -measure.average(time, tran["i(vdd)"], start, end)
                               + vdd_dig * -measure.average(time, tran["i(vdd_dig)"], start, end))

    # mux deselect to reset of the same cell
    level = vdd / 2
    gaps = [measure.least_gap(time, tran[select], tran[reset], level, edge, start)
            for select, reset, edge in (("v(xdut.sel_p)", "v(xdut.rst_pa)", "fall"),
                                        ("v(xdut.sel_p)", "v(xdut.rst_pb)", "rise"),
                                        ("v(xdut.sel_v)", "v(xdut.rst_va)", "fall"),
                                        ("v(xdut.sel_v)", "v(xdut.rst_vb)", "rise"))]
    found["mux_reset_gap_ns"] = 1e9 * min(gaps)

    # normal-mode distortion
    differential = tran["v(outp)"] - tran["v(outn)"]
    found["hd3_dbc"] = measure.harmonic_dbc(time, differential, HD3_HZ, times["hd3"] + 1e-6, 2)

    # response at the held value
    freq, gain = response(folder, "ac_load_nom.txt")
    fc = measure.cutoff(freq, gain)
    found["fc_mhz"] = fc / 1e6
    found["cutoff_error_pct"] = (fc / times["target"] - 1) * 100
    ripples = [measure.ripple(freq, gain, fc)]
    for name in ("ac_load_low.txt", "ac_load_high.txt"):
        other_freq, other_gain = response(folder, name)
        ripples.append(measure.ripple(other_freq, other_gain, measure.cutoff(other_freq, other_gain)))
    found["ripple_db"] = ripples

    freq_freeze, gain_freeze = response(folder, "ac_freeze.txt")
    found["drift_pct"] = abs(fc / measure.cutoff(freq_freeze, gain_freeze) - 1) * 100

    # tuning mode against normal mode, both at the V_ctrl of the freeze
    tuning_ratio = measure.fundamental_over_dc(time, differential, times["target"],
                                               freeze - MODE_PERIODS * times["period"], MODE_PERIODS)
    found["tuning_ratio"] = tuning_ratio
    found["tuning_mode_error_pct"] = measure.mode_error_pct(tuning_ratio, freq_freeze, gain_freeze, times["target"])

    noise = measure.read_wrdata(folder / "noise.txt", ["onoise_spectrum"])
    found["noise_uv"] = 1e6 * measure.integrated_noise(noise["frequency"], noise["onoise_spectrum"], 1e3, fc)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        band = int(float(os.environ["SIGNOFF_BAND"]))
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd_dig = float(os.environ.get("SIGNOFF_VDD_DIG", vdd))
    except (KeyError, ValueError) as error:
        print(f"loop_post: missing or bad environment ({error})", file=sys.stderr)
        return 2
    try:
        found = figures(folder, band, vdd, vdd_dig)
    except measure.MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
