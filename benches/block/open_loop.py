#!/usr/bin/env python3
"""Open-loop bench: the line, detectors and pump with the strobe's tap loads at one band and trim, the line's bias
held at a few controls either side of lock and the pump's outputs free; the pump's net change of vd per reference
cycle at each, and the line's slope, the pump's slope and the loop gain per cycle near lock.

Under signoff the model header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside it they come
from --header and --netlist, or from tools/corner.py and analog/.
"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(HERE))

from measure import MeasureError, read_waves  # noqa: E402
from measure.__main__ import frequency  # noqa: E402
from measure.steering import open_gain, open_point  # noqa: E402
from pump import SUM_LEVELS  # noqa: E402

DECK = HERE / "pump_open.sp"
LEAVES = ["delay_cell", "band_buffer", "bias_vi", "xor_detector", "charge_pump", "cml_to_cmos", "mux2", "edge_shaper"]
HIERARCHY = ["delay_line", "mux_tree"]
PROBES = ["tap0p", "tap0n", "tap8p", "tap8n", "vcp", "vcn"]
# the line and the detectors' outputs settle in the first two cycles from the held control; the rate is read over
# the next three
SKIP_CYCLES = 2
CYCLES = 5
LONGEST_STEP = 1.5625e-12


def bits(band, trim):
    values = {f"b{n}": int(band >= n) for n in range(1, 6)}
    values.update({f"t{n}": (trim >> n) & 1 for n in range(5)})
    return values


def deck(header, netlist, params, text=None):
    """The open-loop deck, or text in its place (a copy of it with some instances on other cells), with the header,
    the cells and the parameters filled in."""
    text = DECK.read_text() if text is None else text
    text = text.replace(".include header.spice", f".include {header}")
    text = text.replace(".include cells.spice", f".include {netlist}\n"
                        + "\n".join(f".include {ROOT / 'analog' / (name + '.sp')}" for name in HIERARCHY))
    for key, value in params.items():
        text, hits = re.subn(rf"(\.param[^\n]*\s){key}=\S+", rf"\g<1>{key}={value}", text)
        if hits != 1:
                raise MeasureError(f"pump_open.sp has no parameter {key}")
    return text


def held(folder, header, netlist, fref, band, trim, vd, cm, text=None):
    """One held control: its line error, the pump's rate and the line error's spread over the read cycles."""
    period = 1 / fref
    folder.mkdir(parents=True, exist_ok=True)
    params = {"tclk": f"{period:.6e}", "step": f"{min(period / 200, LONGEST_STEP):.4e}", "cycles": CYCLES,
              "vd0": f"{vd:.5f}", "cm": f"{cm:.5f}", **bits(band, trim)}
    # the pump's summing nodes take the pump bench's other guesses where the first finds no operating point
    for level in SUM_LEVELS:
        (folder / "open.sp").write_text(deck(header, netlist, {**params, "sumlevel": level}, text))
        run = subprocess.run(["ngspice", "-b", "open.sp"], cwd=folder, capture_output=True, text=True)
        log = run.stdout + run.stderr
        if "operating point could not be simulated" not in log:
            break
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small",
                                                         line)]
    if run.returncode or bad or "open bench done" not in run.stdout:
        raise MeasureError(f"{folder.name}: ngspice failed: {bad[:2] or run.returncode}")
    waves = read_waves(folder / "open.out", PROBES, single_scale=True)
    point = open_point(waves.time, waves, period, SKIP_CYCLES, CYCLES)
    return {"vd": vd, "sumlevel": level, **point}


def line_common_mode(header):
    """The line bench's control common mode, half the header's supply."""
    match = re.search(r"^\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not match:
        raise MeasureError(f"{header}: no vdd")
    return float(match.group(1)) / 2


def characterise(args):
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.header:
        header = Path(args.header).resolve()
    else:
        import corner as corners
        header = folder / "header.spice"
        header.write_text(corners.header(corners.ALIASES.get(args.corner, args.corner)))
        corners.spiceinit(folder)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
    if args.netlist:
        netlist = Path(args.netlist).resolve()
    else:
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "analog" / f"{leaf}.sp").read_text() for leaf in LEAVES) + "\n")
    try:
        controls = [float(value) for value in args.vd.split(",")]
    except ValueError:
        raise MeasureError(f"held controls {args.vd!r} are not numbers") from None
    cm = args.cm if args.cm is not None else line_common_mode(header)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            points = list(pool.map(lambda vd: held(folder / f"vd_{vd:+.4f}", header, netlist, args.fref, args.band,
                                                   args.trim, vd, cm), controls))
        found = open_gain(points, 1 / args.fref)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    result = {"fref": args.fref, "band": args.band, "trim": args.trim, "cm": cm, "skip_cycles": SKIP_CYCLES,
              "cycles": CYCLES, "points": points, **found}
    for point in points:
        print(f"vd {point['vd']:+.4f} V: line error {point['error_s'] * 1e12:+.3f} ps "
              f"(spread {point['spread_s'] * 1e12:.3f}), change {point['rate_v_per_s'] / args.fref * 1e3:+.3f} mV "
              "a cycle")
    print(f"line_ps_per_mv = {found['line_s_per_v'] * 1e9:.4f}")
    print(f"pump_mv_per_cycle_per_ps = {found['pump_v_per_s'] * 1e-9:.4f}")
    print(f"loop_gain = {found['loop_gain']:.4f}")
    if args.json:
        Path(args.json).write_text(json.dumps(result, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["characterise"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--json", help="write the points here")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--fref", type=frequency, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--vd", required=True, help="held controls, comma separated")
    parser.add_argument("--cm", type=float, help="held common mode of the control, V (default: half the supply)")
    args = parser.parse_args()
    try:
        characterise(args)
    except MeasureError as error:
        sys.exit(f"open_loop.py: {error}")


if __name__ == "__main__":
    main()
