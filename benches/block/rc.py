#!/usr/bin/env python3
"""RC timer bench: trip time from the rise of start to the rise of done, and a restart after one logic cycle."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from measure import MeasureError, crossings, read_waves  # noqa: E402

DECK = ROOT / "benches" / "block" / "rc.sp"
COLUMNS = ["start", "done", "ct", "supply"]
NOMINAL_NS = 60.0
LOGIC_CYCLE = 1.25e-9
RISE = 1e-9
WINDOW = 1.2
# a 2 ps step: the ramp lasts 40 to 90 ns, a 1 ps step costs twice the cpu time for the same trip within 0.001%, and
# 5 and 10 ps steps lost convergence at the trip in some corners
STEP = "2p"
# singular-matrix notes of gmin stepping are not failures: the completion line and the run length decide
FAILURE_MARKS = ("timestep too small", "simulation(s) aborted", "doanalyses")
SWEEP = [("tt", None, None), ("ss", None, None), ("ff", None, None),
         ("tt", None, 0.665), ("tt", None, 0.735), ("tt", -40, None), ("tt", 125, None),
         ("ss", -40, None), ("ss", -40, 0.735), ("ff", 125, None), ("ff", 125, 0.665)]


# measurement

def header_value(text, name):
    """Value of a .param or .temp line of a model header; a missing or garbled one fails."""
    if name == "temp":
        match = re.search(r"^\.temp\s+(\S+)\s*$", text, flags=re.M)
    else:
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if not match:
        raise MeasureError(f"the header sets no {name}")
    try:
        return float(match[1])
    except ValueError:
        raise MeasureError(f"the header's {name} is not a number: {match[1]!r}") from None


def first_trip(time, start, done, supply):
    """Time from the one rise of start to the one rise of done after it."""
    level = supply / 2
    start_rise = crossings(time, start, level, "rise")
    done_rise = crossings(time, done, level, "rise")
    if len(start_rise) != 1 or len(crossings(time, start, level, "fall")):
        raise MeasureError(f"start rose {len(start_rise)} times and fell, expected one rise")
    if len(done_rise) != 1 or not done_rise[0] > start_rise[0]:
        raise MeasureError(f"done rose {len(done_rise)} times, expected once after start")
    return done_rise[0] - start_rise[0]


def trips(time, start, done, ct, supply):
    """Trip times of both starts, and the timing capacitor's voltage at the second start.

    Each rise of start must be followed by one rise of done before start falls, and done must fall
    before start rises again."""
    level = supply / 2
    start_rise = crossings(time, start, level, "rise")
    start_fall = crossings(time, start, level, "fall")
    done_rise = crossings(time, done, level, "rise")
    done_fall = crossings(time, done, level, "fall")
    if len(start_rise) != 2 or len(start_fall) != 1:
        raise MeasureError(f"start rose {len(start_rise)} and fell {len(start_fall)} times, expected 2 and 1")
    if len(done_rise) != 2:
        raise MeasureError(f"done rose {len(done_rise)} times, expected 2")
    first, second = start_rise
    if not first < done_rise[0] < start_fall[0] < second < done_rise[1]:
        raise MeasureError("done did not rise once inside each start pulse")
    if not any(start_fall[0] < moment < second for moment in done_fall):
        raise MeasureError("done did not fall between the two starts")
    residual = float(ct[max(0, int((time < second).sum()) - 1)])
    return done_rise[0] - first, done_rise[1] - second, residual


def spread(values):
    """Largest over smallest of positive values."""
    if not values or min(values) <= 0:
        raise MeasureError(f"no spread of {values}")
    return max(values) / min(values)


# runs

def header_text(args, corner, temp, vdd):
    if args.header:
        text = Path(args.header).read_text()
    else:
        import corner as corners
        text = corners.header(corner)
    lines = []
    for line in text.splitlines():
        if temp is not None and line.startswith(".temp"):
            line = f".temp {temp:g}"
        if vdd is not None and line.startswith(".param vdd="):
            line = f".param vdd={vdd:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def stimulus(nominal, restart):
    """Start (inverted at the drive) high from RISE for WINDOW time constants, and with restart low for one logic
    cycle and high again for as long; the run ends with the last window."""
    fall = RISE + WINDOW * nominal
    points = [(0, 1), (RISE, 1), (RISE + 30e-12, 0)]
    stop = fall
    if restart:
        second = fall + LOGIC_CYCLE
        points += [(fall, 0), (fall + 30e-12, 1), (second, 1), (second + 30e-12, 0)]
        stop = second + WINDOW * nominal
    source = " ".join(f"{moment:.6e} {{vdd*{level}}}" for moment, level in points)
    return f"vdrive drive 0 pwl({source})\n.tran {STEP} {stop:.6e} 0 {STEP}\n", stop


def simulate(args, folder, corner=None, temp=None, vdd=None, restart=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header_text(args, corner or args.corner, temp, vdd)
    (folder / "header.spice").write_text(header)
    scale = header_value(header, "res_scale") * header_value(header, "cap_scale")
    text, stop = stimulus(NOMINAL_NS * 1e-9 * scale, restart)
    (folder / "stimulus.spice").write_text(text)
    cells = Path(args.netlist).resolve() if args.netlist else ROOT / "analog" / "rc_timer.sp"
    (folder / "cells.spice").write_text(f".include {cells}\n")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    failed = [line for line in log.splitlines()
              if any(mark in line.lower() for mark in FAILURE_MARKS) or re.match(r"\s*error", line, flags=re.I)]
    if run.returncode or "rc bench done" not in run.stdout or failed:
        raise MeasureError(f"ngspice failed ({failed[0].strip() if failed else run.returncode}), see {folder / 'ngspice.log'}")
    waves = read_waves(folder / "rc.out", COLUMNS, single_scale=True)
    if waves.time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {waves.time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    row = {"rc_scale": scale, "vdd": header_value(header, "vdd"), "temp": header_value(header, "temp")}
    supply = header_value(header, "vdd")
    if not restart:
        return {**row, "t_rc_ns": first_trip(waves.time, waves["start"], waves["done"], supply) * 1e9}
    first, second, residual = trips(waves.time, waves["start"], waves["done"], waves["ct"], supply)
    return {**row, "t_rc_ns": first * 1e9, "t_rc_restart_ns": second * 1e9, "residual_mv": residual * 1e3}


def cpu_time():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def characterise(args):
    before = cpu_time()
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or
                  (Path(args.json).resolve().parent / "rc_run" if args.json else ROOT / "build" / "rc" / args.corner))
    row = simulate(args, folder, temp=args.temp, vdd=args.vdd, restart=False)
    print(f"t_rc_ns = {row['t_rc_ns']:.4f}")
    print(f"t_rc_over_rc = {row['t_rc_ns'] / (NOMINAL_NS * row['rc_scale']):.5f}")
    cpu = cpu_time() - before
    print(f"cpu_seconds = {cpu:.1f}")
    if args.json:
        Path(args.json).write_text(json.dumps({"t_rc_ns": row["t_rc_ns"], "cpu_seconds": cpu}, indent=1) + "\n")


def sweep(args):
    before = cpu_time()
    folder = Path(args.out or ROOT / "build" / "rc" / "sweep")
    jobs = [(corner, temp, vdd, folder / f"{corner}_{temp}_{vdd}") for corner, temp, vdd in SWEEP]
    with ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda job: simulate(args, job[3], job[0], job[1], job[2]), jobs))
    print("| corner | temp C | vdd V | Rt Ct ns | trip ns | trip / Rt Ct | restart error % | residual mV |")
    print("|---|---|---|---|---|---|---|---|")
    ratios, failures = [], []
    for (corner, _, _, _), row in zip(jobs, rows):
        ratio = row["t_rc_ns"] / (NOMINAL_NS * row["rc_scale"])
        ratios.append(ratio)
        if abs(row["t_rc_restart_ns"] / row["t_rc_ns"] - 1) > 1e-3:
            failures.append(f"{corner} {row['temp']:g} C {row['vdd']:g} V: the restart after one logic cycle is off")
        print(f"| {corner} | {row['temp']:g} | {row['vdd']:g} | {NOMINAL_NS * row['rc_scale']:.2f} | "
              f"{row['t_rc_ns']:.3f} | {ratio:.4f} | {(row['t_rc_restart_ns'] / row['t_rc_ns'] - 1) * 100:+.4f} | "
              f"{row['residual_mv']:.3f} |")
    print(f"trip_spread = {spread(ratios):.5f}")
    print(f"cpu_seconds = {cpu_time() - before:.1f}")
    if failures:
        raise MeasureError("; ".join(failures))


def selftest():
    import numpy as np
    failures = []

    def check(name, condition):
        if not condition:
            failures.append(name)

    def raises(function, *arguments):
        try:
            function(*arguments)
        except MeasureError:
            return True
        return False

    time = np.arange(0, 200e-9, 10e-12)
    vdd = 0.7
    start = np.where(((time > 1e-9) & (time < 80e-9)) | (time > 81.25e-9), vdd, 0.0)
    done = np.where(((time > 61e-9) & (time < 80.1e-9)) | (time > 141.25e-9), vdd, 0.0)
    ct = np.where(time < 81.25e-9, 0.3, 0.002)
    first, second, residual = trips(time, start, done, ct, vdd)
    check("known trip time", abs(first - 60e-9) < 20e-12)
    check("known restart time", abs(second - 60e-9) < 20e-12)
    check("residual read before the restart", abs(residual - 0.3) < 1e-9)
    late = np.where(((time > 61e-9) & (time < 80.1e-9)) | (time > 161.25e-9), vdd, 0.0)
    check("a later second trip is longer", trips(time, start, late, ct, vdd)[1] > second + 19e-9)
    stuck = np.where(time > 61e-9, vdd, 0.0)
    check("done that never falls fails", raises(trips, time, start, stuck, ct, vdd))
    check("done before start fails", raises(trips, time, start, np.where(time > 0.5e-9, vdd, 0.0), ct, vdd))
    check("no done fails", raises(trips, time, start, np.zeros_like(time), ct, vdd))
    single_start = np.where(time > 1e-9, vdd, 0.0)
    single_done = np.where(time > 61e-9, vdd, 0.0)
    check("known first trip", abs(first_trip(time, single_start, single_done, vdd) - 60e-9) < 20e-12)
    check("swapped start and done fail", raises(first_trip, time, single_done, single_start, vdd))
    check("a first trip with a restart fails", raises(first_trip, time, start, done, vdd))
    text, stop = stimulus(60e-9, False)
    check("stimulus of one start", abs(stop - (RISE + WINDOW * 60e-9)) < 1e-15 and text.count("{vdd*") == 3)
    text, stop = stimulus(60e-9, True)
    check("stimulus with a restart", abs(stop - (RISE + 2 * WINDOW * 60e-9 + LOGIC_CYCLE)) < 1e-15)
    check("spread in both orders", spread([1.0, 1.02, 0.99]) == spread([1.02, 0.99, 1.0]))
    check("known spread", abs(spread([0.98, 1.03]) - 1.03 / 0.98) < 1e-12)
    check("empty spread fails", raises(spread, []))
    header = ".include x\n.temp 125\n.param vdd=0.665\n.param res_scale=1.2\n"
    check("header values", header_value(header, "temp") == 125 and header_value(header, "res_scale") == 1.2)
    check("missing header value fails", raises(header_value, header, "cap_scale"))
    check("garbled header value fails", raises(header_value, header.replace("1.2", "1.2x"), "res_scale"))
    for name in failures:
        print(f"rc.py selftest failed: {name}")
    print(f"rc.py selftest: {'passed' if not failures else 'failed'}")
    return not failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["characterise", "sweep", "selftest"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--json", help="write the characterisation here")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if args.mode == "selftest":
        sys.exit(0 if selftest() else 1)
    try:
        characterise(args) if args.mode == "characterise" else sweep(args)
    except MeasureError as error:
        sys.exit(f"rc.py: {error}")


if __name__ == "__main__":
    main()
