import argparse
import re
import sys

from .loop import COLUMNS, loop_figures
from .waves import MeasureError, read_waves

PREFIXES = {"": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def frequency(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(meg|[kg]?)(?:hz)?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a frequency: {text}")
    value = float(match.group(1)) * PREFIXES[match.group(2)]
    if value <= 0:
        raise argparse.ArgumentTypeError(f"frequency must be positive: {text}")
    return value


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"must be positive: {text}")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure")
    commands = top.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="figures of a loop run from its wrdata file")
    loop.add_argument("--waves", required=True, help="wrdata file of the loop bench")
    loop.add_argument("--fref", required=True, type=frequency, help="reference frequency (3.2e9 or 3.2G)")
    loop.add_argument("--vdd", required=True, type=positive, help="supply voltage of the corner, V")
    loop.add_argument("--columns", nargs="+", default=COLUMNS, metavar="NAME",
                      help="the file's vectors in wrdata order; these names: " + " ".join(COLUMNS))
    loop.add_argument("--single-scale", action="store_true", help="the file was written with wr_singlescale set")
    loop.add_argument("--window", type=int, default=16, help="reference cycles at the end of the run (16)")
    loop.add_argument("--settle-bound", type=positive, default=5.0, help="phase error bound for settling, deg (5)")
    loop.add_argument("--hysteresis", type=float, default=0.02, help="crossing hysteresis, V (0.02)")
    loop.add_argument("--logic-power-mw", type=float, help="power of the logic, added to the analog power for power_mw")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    missing = [name for name in COLUMNS if name not in arguments.columns]
    if missing:
        print(f"measure: --columns lacks {' '.join(missing)}", file=sys.stderr)
        return 2
    if arguments.window < 1 or arguments.hysteresis < 0:
        print("measure: --window must be at least 1 and --hysteresis not negative", file=sys.stderr)
        return 2

    try:
        waves = read_waves(arguments.waves, arguments.columns, arguments.single_scale)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    figures, failures = loop_figures(waves, arguments.fref, arguments.vdd, arguments.window,
                                     arguments.settle_bound, arguments.hysteresis, arguments.logic_power_mw)
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for name, reason in failures:
        print(f"measure: {name} not computed: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
