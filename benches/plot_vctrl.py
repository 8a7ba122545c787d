#!/usr/bin/env python3
# =============================================================================
# plot_vctrl.py    V_ctrl of one closed-loop run to a PNG
# =============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot V_ctrl of the loop bench's run found under a folder.")
    parser.add_argument("folder", help="output folder of a loop bench run (searched for tran.txt)")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--until", type=float, default=40e-6, help="end of the plotted time, seconds")
    args = parser.parse_args(argv)

    found = sorted(Path(args.folder).rglob("tran.txt"))
    if len(found) != 1:
        print(f"plot_vctrl: expected one tran.txt under {args.folder}, found {len(found)}", file=sys.stderr)
        return 1
    try:
        data = measure.read_wrdata(found[0], ["v(xdut.vctrl)", "v(busy)"])
    except measure.MeasureError as error:
        print(f"plot_vctrl: {error}", file=sys.stderr)
        return 1

    time = data["time"]
    shown = time <= args.until
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(time[shown] * 1e6, data["v(xdut.vctrl)"][shown], color="tab:blue", label="V_ctrl")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V_ctrl (V)")
    twin = axis.twinx()
    twin.plot(time[shown] * 1e6, data["v(busy)"][shown], color="tab:gray", linewidth=0.8, label="busy")
    twin.set_ylabel("busy (V)")
    # The run's folder names every setting, so it takes a line of its own.
    axis.set_title(f"Closed-loop tuning\n{found[0].parent.name}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
