#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import COLUMNS, MeasureError, Waves, crossings, end_tap_record, read_waves, release_time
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
    options.add_argument("--lock", help="column of the logic's lock flag, shaded where it is high")
    options.add_argument("--force", nargs=2, metavar="NAME", help="columns of force_slow and force_fast, to mark release")
    options.add_argument("--skip", type=int, default=0, help="reference cycles left out at the start (0)")
    options.add_argument("--bound", type=float, default=5.0, help="lock bound, deg (5)")
    options.add_argument("--hysteresis", type=float, default=0.02, help="crossing hysteresis, V (0.02)")
    arguments = options.parse_args(argv)

    try:
        waves = read_waves(arguments.waves, arguments.columns, arguments.single_scale)
        kept = waves.time >= arguments.skip / arguments.fref
        waves = Waves(waves.time[kept], {name: vector[kept] for name, vector in waves.vectors.items()})
        record = end_tap_record(waves, arguments.fref, arguments.hysteresis)
        level = waves["supply_v"][-1] / 2
        if arguments.lock:
            rises = crossings(waves.time, waves[arguments.lock], level, "rise")
            falls = crossings(waves.time, waves[arguments.lock], level, "fall")
        if arguments.force:
            release = release_time(waves.time, waves[arguments.force[0]], waves[arguments.force[1]], level)
    except MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    # cycles counted from the start of the run
    start, period = record.start[0] - record.cycle[0] / arguments.fref, 1 / arguments.fref
    offset = round(start * arguments.fref)
    axes.plot(record.cycle + offset, record.error_deg, color="tab:blue", linewidth=1, marker=".", markersize=3)
    axes.axhline(arguments.bound, color="tab:red", linestyle="--", linewidth=0.8, label=f"lock bound, ±{arguments.bound:g} deg")
    axes.axhline(-arguments.bound, color="tab:red", linestyle="--", linewidth=0.8)
    if arguments.lock:
        ends = list(falls[falls > rises[0]]) if len(rises) else []
        for index, rise in enumerate(rises):
            fall = ends[index] if index < len(ends) else waves.time[-1]
            axes.axvspan(rise / period, fall / period, color="tab:green", alpha=0.2,
                         label="lock flag" if index == 0 else None)
    if arguments.force:
        axes.axvline(release / period, color="tab:gray", linestyle=":", linewidth=1, label="release")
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
