#!/usr/bin/env python3
"""Runs one testbench of the clocked blocks at one corner outside signoff and prints its figures."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import corner  # noqa: E402

BENCHES = {
    "div4": ("clocked_div4.sp", ["power_3g2_uw", "power_1g6_uw", "division_runs", "division_failures",
                                 "duty_low_pct", "duty_high_pct"]),
    "flop": ("clocked_flop.sp", ["clk_to_q_rise_ps", "clk_to_q_fall_ps", "setup_rise_ps", "setup_fall_ps",
                                 "hold_rise_ps", "hold_fall_ps", "setup_ps", "hold_ps", "clk_to_q_ps",
                                 "clk_to_q_800m_ps", "q_droop_800m_mv"]),
    "window_delay": ("clocked_window_delay.sp", ["w_rise_ps", "w_fall_ps"]),
    "window": ("clocked_window.sp", ["window_early_ps", "window_late_ps", "window_width_ps",
                                     "window_centre_ps"]),
}

# the echo with which every clocked deck ends
END = "clocked bench done"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def compose(deck, header):
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line)
    return "\n".join([lines[0], header.rstrip("\n")] + body) + "\n"


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def check(log, returncode, expected):
    problems = []
    if returncode != 0:
        problems.append(f"ngspice exited with {returncode}")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            problems.append(line.strip())
    if END not in (line.strip() for line in log.splitlines()):
        problems.append(f"ngspice stopped before the end of the deck, no '{END}' in its output")
    found = figures(log)
    for name in expected:
        if name not in found:
            problems.append(f"figure {name} missing")
        elif not math.isfinite(found[name]):
            problems.append(f"figure {name} is {found[name]}")
    return found, problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's own")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, name=value")
    parser.add_argument("--dir", help="run folder; a new temporary one by default")
    args = parser.parse_args()

    deck_name, expected = BENCHES[args.bench]
    header = corner.header(args.corner, args.set)
    if args.temp is not None:
        header = re.sub(r"^\.temp .*$", f".temp {args.temp:g}", header, flags=re.MULTILINE)
    folder = Path(args.dir) if args.dir else Path(tempfile.mkdtemp(prefix=f"clocked_{args.bench}_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(compose(HERE / deck_name, header))
    corner.spiceinit(folder)

    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(run.stdout)
    found, problems = check(run.stdout, run.returncode, expected)

    for line in run.stdout.splitlines():
        if line.startswith(("run:", "sweep:")):
            print(line)
    for name in expected:
        if name in found:
            print(f"{name} = {found[name]:.6g}")
    if problems:
        for problem in problems:
            print(f"clocked.py: {problem}", file=sys.stderr)
        print(f"clocked.py: failed, log in {folder / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
