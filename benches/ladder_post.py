#!/usr/bin/env python3
# =============================================================================
# ladder_post.py    swing check of the open-loop ladder bench
# =============================================================================
"""Fundamental-to-DC ratio of the last tuning period at full and half amplitude."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

CLOCK_HZ = 35.328e6


def ratio(path, frequency):
    data = measure.read_wrdata(path, ["vd"])
    time = data["time"]
    return measure.fundamental_over_dc(time, data["vd"], frequency, time[-1] - 1 / frequency)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        band = int(float(os.environ["SIGNOFF_BAND"]))
        frequency = CLOCK_HZ / 2 ** (5 - band)
        full = ratio(folder / "wave_full.txt", frequency)
        half = ratio(folder / "wave_half.txt", frequency)
    except (KeyError, ValueError) as error:
        print(f"ladder_post: {error}", file=sys.stderr)
        return 1
    print(f"fundamental_dc_full = {full:.6g}")
    print(f"fundamental_dc_half = {half:.6g}")
    print(f"ratio_change_pct = {abs(half / full - 1) * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
