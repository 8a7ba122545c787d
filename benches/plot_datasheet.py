#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py    datasheet curves from the loop bench's sign-off runs
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches import measure  # noqa: E402

CLOCK_HZ = 35.328e6
CORNERS = ["ss_cold", "tt", "ff_hot"]


def run_folder(spec, corner, band):
    """The loop bench's folder of one corner and band, capacitors at 1.0 and no other setting."""
    names = {f"{corner}_band_{band}{point}_cap_scale_1.0" for point in ("", ".0")}
    found = [folder for folder in sorted((spec / "loop").glob(f"{corner}_*")) if folder.name in names]
    if len(found) != 1:
        raise measure.MeasureError(f"expected one loop run for {corner}, band {band} under {spec}, found {len(found)}")
    return found[0]


def response(folder):
    data = measure.read_wrdata(folder / "ac_load_nom.txt", ["gain"])
    return data["frequency"], data["gain"]


def plot_bands(spec, png):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band in range(5):
        freq, gain = response(run_folder(spec, "tt", band))
        axis.semilogx(freq / 1e6, 20 * np.log10(gain / gain[0]), label=f"band {band}")
    axis.set_xlim(0.1, 100)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain re DC (dB)")
    axis.set_title("Tuned response at tt, every band", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def plot_passband(spec, band, png):
    target = CLOCK_HZ / 2 ** (5 - band)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        freq, gain = response(run_folder(spec, corner, band))
        axis.semilogx(freq / target, 20 * np.log10(gain / gain[0]), label=corner)
    axis.set_xlim(0.01, 1.5)
    axis.set_ylim(-4, 1)
    axis.axvline(0.9, color="gray", linewidth=0.6)
    axis.set_xlabel("frequency / target cutoff")
    axis.set_ylabel("gain re DC (dB)")
    axis.set_title(f"Passband at the three corners, band {band}", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def plot_noise(spec, band, png):
    data = measure.read_wrdata(run_folder(spec, "tt", band) / "noise.txt", ["onoise_spectrum"])
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9)
    axis.axvline(CLOCK_HZ / 2 ** (5 - band), color="gray", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title(f"Differential output noise at tt, band {band} (estimate from .noise)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet's curves from a sign-off run's spec folder.")
    parser.add_argument("spec", help="spec folder of a sign-off run of signoff/filter.toml")
    parser.add_argument("out", help="folder for the pictures")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    try:
        plot_bands(spec, out / "response_tt.png")
        plot_passband(spec, 4, out / "passband_band4.png")
        plot_noise(spec, 4, out / "noise_tt_band4.png")
    except measure.MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote the datasheet's curves to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
