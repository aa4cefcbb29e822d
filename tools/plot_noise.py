#!/usr/bin/env python3
"""Phase noise of the strobe path by block and source, from the budget bench's budget.json."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import noise  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="budget.json of a budget run")
    parser.add_argument("--out", required=True, help="png to write")
    args = parser.parse_args()
    try:
        record = json.loads(Path(args.record).read_text())
        freqs = np.array(record["freqs"])
        densities = {key: np.array(value) for key, value in record["densities"].items()}
        fref = record["fref"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"plot_noise.py: {args.record}: {error}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    total = np.zeros_like(freqs)
    groups = sorted({key.split(".")[0] for key in densities})
    colours = plt.get_cmap("tab10")
    for key in sorted(densities):
        total = total + densities[key]
        if np.max(densities[key]) <= 0:
            continue
        group, source = key.split(".")
        style = "-" if source == "white" else "--"
        axes.semilogx(freqs, noise.phase_noise_dbc(freqs, densities[key], fref), style,
                      color=colours(groups.index(group)), label=f"{group}, {'thermal' if source == 'white' else source}")
    axes.semilogx(freqs, noise.phase_noise_dbc(freqs, total, fref), "k", linewidth=2, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"strobe at {fref / 1e9:g} GHz, {record['corner']}, rj {record['figures']['rj_ps']:.2f} ps "
                   "(estimate, schematic)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
