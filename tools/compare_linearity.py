#!/usr/bin/env python3
"""Code-by-code comparison of two selector tables (seed, code, dnl_lsb, inl_lsb): the walk and the composed bench
on the same die. Prints the largest difference of each and where, and whether both are within the agreement that
the plan asks of the composed bench."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_linearity import read_table  # noqa: E402

DNL_AGREEMENT = 0.05
INL_AGREEMENT = 0.1


def compare(reference, composed):
    """Rows of code and the composed less the reference DNL and INL, and the largest of each with its code.

    Both are lists of (code, dnl, inl) for one seed; each code must be in both, once."""
    found = []
    for name, rows in (("reference", reference), ("composed", composed)):
        codes = [code for code, _, _ in rows]
        if len(set(codes)) != len(codes):
            raise ValueError(f"a code repeats in the {name} table")
    first = {code: (dnl, inl) for code, dnl, inl in reference}
    second = {code: (dnl, inl) for code, dnl, inl in composed}
    if set(first) != set(second):
        missing = sorted(set(first) ^ set(second))
        raise ValueError(f"codes {missing[:8]} are in one table only")
    for code in sorted(first):
        (dnl_a, inl_a), (dnl_b, inl_b) = first[code], second[code]
        if not all(math.isfinite(value) for value in (dnl_a, inl_a, dnl_b, inl_b)):
            raise ValueError(f"code {code} has no finite DNL or INL")
        found.append((code, dnl_b - dnl_a, inl_b - inl_a))
    dnl = max(found, key=lambda row: abs(row[1]))
    inl = max(found, key=lambda row: abs(row[2]))
    return found, {"dnl": (dnl[1], dnl[0]), "inl": (inl[2], inl[0])}


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--reference", required=True, help="the walk's table (make selector)")
    options.add_argument("--composed", required=True, help="the composed bench's table (linearity.txt)")
    options.add_argument("--seed", default="one")
    options.add_argument("--out", help="write code, difference of DNL and of INL here")
    arguments = options.parse_args(argv)
    try:
        reference = read_table(arguments.reference).get(arguments.seed)
        composed = read_table(arguments.composed).get(arguments.seed)
        if reference is None or composed is None:
            raise ValueError(f"seed {arguments.seed} is not in both tables")
        rows, worst = compare(reference, composed)
    except (OSError, ValueError) as error:
        sys.exit(f"compare_linearity.py: {error}")
    if arguments.out:
        Path(arguments.out).write_text("code ddnl_lsb dinl_lsb\n"
                                       + "".join(f"{code} {dnl:+.4f} {inl:+.4f}\n" for code, dnl, inl in rows))
    within = abs(worst["dnl"][0]) <= DNL_AGREEMENT and abs(worst["inl"][0]) <= INL_AGREEMENT
    print(f"seed {arguments.seed}, {len(rows)} codes: largest DNL difference {worst['dnl'][0]:+.4f} LSB at code "
          f"{worst['dnl'][1]}, largest INL difference {worst['inl'][0]:+.4f} LSB at code {worst['inl'][1]} "
          f"(composed less reference); {'within' if within else 'beyond'} {DNL_AGREEMENT} and {INL_AGREEMENT} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
