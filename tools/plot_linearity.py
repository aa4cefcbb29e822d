#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

LARGEST_PNG = 60_000
DNL_LIMIT = 0.5
INL_LIMIT = 2.0


def read_table(path):
    """Rows of seed, code, dnl and inl from the selector bench's table; a garbled row fails."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["seed", "code", "dnl_lsb", "inl_lsb"]:
        raise ValueError(f"{path}: no table header")
    seeds = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}: unparsed row {line!r}")
        seed, code, dnl, inl = fields[0], int(fields[1]), float(fields[2]), float(fields[3])
        if not math.isfinite(inl):
            raise ValueError(f"{path}: row {line!r} has no inl")
        seeds.setdefault(seed, []).append((code, dnl, inl))
    if not seeds:
        raise ValueError(f"{path}: no rows")
    return seeds


def main(argv=None):
    options = argparse.ArgumentParser(description="plot DNL and INL against code from the selector bench's table")
    options.add_argument("--table", required=True,
                         help="table of the selector walk (--table) or of the composed bench (linearity.txt)")
    options.add_argument("--out", required=True, help="PNG to write")
    options.add_argument("--title", required=True, help="run, corner and source of the figure")
    arguments = options.parse_args(argv)
    try:
        seeds = read_table(arguments.table)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_linearity.py: {error}")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=80)
    # markers only for a single seed, to keep the file small
    style = ".-" if len(seeds) == 1 else "-"
    for seed, rows in seeds.items():
        # the sweep's order, so a range across the wrap is drawn in one piece
        position = list(range(len(rows)))
        top.plot(position, [dnl for _, dnl, _ in rows], style, lw=0.8, ms=2.5, label=f"seed {seed}")
        bottom.plot(position, [inl for _, _, inl in rows], style, lw=0.8, ms=2.5, label=f"seed {seed}")
    codes = [code for code, _, _ in next(iter(seeds.values()))]
    ticks = list(range(0, len(codes), max(1, len(codes) // 8)))
    bottom.set_xticks(ticks, [str(codes[index]) for index in ticks])
    for axis, limit, name in ((top, DNL_LIMIT, "DNL (LSB)"), (bottom, INL_LIMIT, "INL (LSB)")):
        axis.axhline(limit, color="0.5", lw=0.8, ls="--")
        axis.axhline(-limit, color="0.5", lw=0.8, ls="--")
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    top.legend(fontsize=7, loc="upper right")
    bottom.set_xlabel("code")
    top.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out)
    # a palette of 64 colours keeps three seeds' plot small
    image = Image.open(arguments.out)
    image.convert("RGB").quantize(colors=64).save(arguments.out, optimize=True)
    if Path(arguments.out).stat().st_size > LARGEST_PNG:
        sys.exit(f"plot_linearity.py: {arguments.out} is over {LARGEST_PNG} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
