#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import COLUMNS, MeasureError, end_tap_record, read_waves
from measure.__main__ import frequency

LARGEST_PNG = 60_000


def main(argv=None):
    options = argparse.ArgumentParser(description="plot the end tap's phase error of a loop run")
    options.add_argument("--waves", required=True, help="wrdata file of the loop bench")
    options.add_argument("--fref", required=True, type=frequency, help="reference frequency (3.2e9 or 3.2G)")
    options.add_argument("--out", required=True, help="PNG to write")
    options.add_argument("--title", required=True, help="run, corner and source of the figure")
    options.add_argument("--columns", nargs="+", default=COLUMNS, metavar="NAME", help="the file's vectors in wrdata order")
    options.add_argument("--single-scale", action="store_true", help="the file was written with wr_singlescale set")
    options.add_argument("--bound", type=float, default=5.0, help="lock bound, deg (5)")
    options.add_argument("--hysteresis", type=float, default=0.02, help="crossing hysteresis, V (0.02)")
    arguments = options.parse_args(argv)

    try:
        waves = read_waves(arguments.waves, arguments.columns, arguments.single_scale)
        record = end_tap_record(waves, arguments.fref, arguments.hysteresis)
    except MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(record.cycle, record.error_deg, color="tab:blue", linewidth=1, marker=".", markersize=3)
    axes.axhline(arguments.bound, color="tab:red", linestyle="--", linewidth=0.8, label=f"lock bound, ±{arguments.bound:g} deg")
    axes.axhline(-arguments.bound, color="tab:red", linestyle="--", linewidth=0.8)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("end tap phase error (deg)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    plt.close(figure)

    size = Path(arguments.out).stat().st_size
    if size >= LARGEST_PNG:
        print(f"plot_lock: {arguments.out} is {size} bytes, over {LARGEST_PNG}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
