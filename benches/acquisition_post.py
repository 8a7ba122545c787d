#!/usr/bin/env python3
# =============================================================================
# acquisition_post.py    tuned cutoff after each acquisition event
# =============================================================================
"""Reads what benches/acquisition.sp wrote in its run folder and prints the figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

CLOCK_HZ = 35.328e6

RESPONSES = {
    "cutoff_band_change_pct": "ac_band_change.txt",
    "cutoff_low_start_pct": "ac_low_start.txt",
    "cutoff_high_start_pct": "ac_high_start.txt",
}


def target_hz(band):
    if band not in range(5):
        raise measure.MeasureError(f"band {band} is not 0 to 4")
    return CLOCK_HZ / 2 ** (5 - band)


def cutoff_error_pct(folder, name, target):
    data = measure.read_wrdata(Path(folder) / name, ["gain"])
    return (measure.cutoff(data["frequency"], data["gain"]) / target - 1) * 100


def presets_started(time, preset, level, after):
    """Rising edges of the preset control after a given time."""
    edges = measure.crossings(time, preset, level, "rise")
    return int((edges > after).sum())


def lowest_after(time, value, start, span):
    """Least value over [start, start + span]."""
    time, value = measure._series(time, value)
    inside = (time >= start) & (time <= start + span)
    if not inside.any():
        raise measure.MeasureError("no data in the window")
    return float(value[inside].min())


def figures(folder, band, vdd):
    folder = Path(folder)
    found = {name: cutoff_error_pct(folder, file, target_hz(band)) for name, file in RESPONSES.items()}

    written = measure.read_wrdata(folder / "schedule.txt", ["v(tlow_n)", "v(thigh_n)"])
    low_at = float(written["v(tlow_n)"][0])
    tran = measure.read_wrdata(folder / "tran.txt", ["v(xdut.vctrl)", "v(busy)", "v(xdut.preset)", "v(xdut.dz)"])
    time, vctrl = tran["time"], tran["v(xdut.vctrl)"]

    # the pull into the dead zone and the restart it makes
    found["vctrl_low_least_v"] = lowest_after(time, vctrl, low_at, 12 / CLOCK_HZ)
    found["presets_after_pull"] = presets_started(time, tran["v(xdut.preset)"], vdd / 2, low_at)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        band = int(float(os.environ["SIGNOFF_BAND"]))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"acquisition_post: missing or bad environment ({error})", file=sys.stderr)
        return 2
    try:
        found = figures(folder, band, vdd)
    except measure.MeasureError as error:
        print(f"acquisition_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
