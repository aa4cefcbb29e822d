#!/usr/bin/env python3
"""Figure and margin of every row at 1x and at scaled wire loads, side by side, from two signoff sim runs."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class WireloadError(Exception):
    pass


def limits(paths):
    """Each row's min and max, from the locked limits and the project's own rows."""
    found = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise WireloadError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            if "min" not in row and "max" not in row:
                raise WireloadError(f"{path}: row {row.get('name')} has no limit")
            found[row["name"]] = (row.get("min"), row.get("max"))
    if not found:
        raise WireloadError("no rows in the limits")
    return found


def margin(value, low, high):
    """Distance inside the nearer limit; negative outside."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise WireloadError("a row without a limit has no margin")
    return min(sides)


def place(where):
    """The corner and sweep of a value, without its wire scale."""
    return " ".join(part for part in where.split() if not part.startswith("wire_scale="))


def values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise WireloadError(f"{path}: {error.strerror}") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise WireloadError(f"{path}: no row, where and value columns")
    found = {}
    for row in rows:
        try:
            number = float(row["value"])
        except ValueError:
            raise WireloadError(f"{path}: unparsed value {row['value']!r} of {row['row']}") from None
        if not math.isfinite(number):
            raise WireloadError(f"{path}: {row['row']} at {row['where']} is {row['value']}")
        found[(row["row"], place(row["where"]))] = (number, row.get("unit", ""))
    return found


def table(base, scaled, bounds, scale):
    lines = [f"| row | where | 1x | margin 1x | {scale:g}x | margin {scale:g}x | change |",
             "|---|---|---|---|---|---|---|"]
    for key in sorted(set(base) | set(scaled)):
        name, where = key
        if name not in bounds:
            raise WireloadError(f"row {name} has no limit")
        low, high = bounds[name]
        cells = []
        margins = []
        for source in (base, scaled):
            if key in source:
                value, unit = source[key]
                found = margin(value, low, high)
                margins.append(found)
                cells += [f"{value:.4g} {unit}".strip(), f"{found:+.4g}"]
            else:
                margins.append(None)
                cells += ["not run", "-"]
        change = f"{margins[1] - margins[0]:+.4g}" if None not in margins else "-"
        lines.append(f"| {name} | {where} | " + " | ".join(cells) + f" | {change} |")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("base", help="values.csv of the run at 1x")
    parser.add_argument("scaled", help="values.csv of the run at the scaled wire loads")
    parser.add_argument("--scale", type=float, default=2.0)
    parser.add_argument("--limits", nargs="+", default=[str(ROOT / "signoff" / "strobe.limits.toml"),
                                                        str(ROOT / "signoff" / "strobe.toml")])
    args = parser.parse_args()
    try:
        lines = table(values(args.base), values(args.scaled), limits(args.limits), args.scale)
    except WireloadError as error:
        raise SystemExit(f"wireload.py: {error}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
