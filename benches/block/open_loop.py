#!/usr/bin/env python3
"""Open-loop bench: the line, detectors and pump with the strobe's tap loads at one band and trim, the line's bias
held at a few controls either side of lock and the pump's outputs free; the pump's net change of vd per reference
cycle at each, and the line's slope, the pump's slope and the loop gain per cycle near lock (mode characterise).

Mode step runs two decks of the same length side by side at one control (the lock control, found from two short
held runs when --vd is not given): one with the control held, one in which it steps by a few mV at a few phases of
the reference cycle. The change of the pump's mean vd from cycle to cycle, stepped less unstepped, against the
held control's mean a cycle gives the held gain and the lag of the line, its bias and the pump's integrator (measure.lag.fit_step).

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

from measure import MeasureError, check_period, differential_crossings, read_waves  # noqa: E402
from measure.__main__ import frequency  # noqa: E402
from measure.steering import open_gain, open_point, step_gain  # noqa: E402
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
END_MARKER = "open bench done"

# the step bench: the held control steps by STEP_V (half on hp, half on hn) once every STEP_SPACING cycles from
# SKIP_CYCLES, at the phases of the reference cycle in STEP_PHASES, to STEP_LEVELS times STEP_V about the held
# control, so that the line stays near lock; each step is a ramp of STEP_RAMP centred on its phase
STEP_V = 0.004
# at tt, band 1, trim 3 at 3.2 GHz and band 4 at 1.6 GHz, steps 3 cycles apart hold the gain and lag of steps 6
# apart within 2.2%, where 2 cycles apart miss them by 5% at 1.6 GHz; 2 mV steps give the same as 4 mV
STEP_SPACING = 3
STEP_PHASES = (0.125, 0.375, 0.625, 0.875)
STEP_LEVELS = (1, 0, -1, 0)
STEP_RAMP = 5e-12
STEP_PROBES = ["hp", "hn", "vcp", "vcn", "clk_p", "clk_n"]
# two held runs either side of AIM_VD of the detector bench find the lock control, read over LOCK_CYCLES
LOCK_GUESSES = (-0.12, -0.08)
LOCK_CYCLES = 4
LOCK_MARGIN = 0.005
# the pump's summing nodes stay put over this vd (pump bench), so a lock control beyond it lies outside the band
WIDEST_VD = 0.45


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


def params_of(fref, band, trim, vd, cm, cycles):
    period = 1 / fref
    return {"tclk": f"{period:.12e}", "step": f"{min(period / 200, LONGEST_STEP):.4e}", "cycles": cycles,
            "vd0": f"{vd:.5f}", "cm": f"{cm:.5f}", **bits(band, trim)}


def simulate(folder, text):
    """Run open.sp in folder; the run and its log. The log is written to ngspice.log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "open.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "open.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    return run, log


def no_operating_point(log):
    return "operating point could not be simulated" in log


def check_run(folder, run, log):
    """Raise where ngspice failed or the deck did not reach its end marker."""
    bad = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small",
                                                         line)]
    if run.returncode or bad or END_MARKER not in run.stdout:
        reason = bad[:2] or (f"exit {run.returncode}" if run.returncode else f"no \"{END_MARKER}\" in its output")
        raise MeasureError(f"{folder.name}: ngspice failed: {reason} (see {folder / 'ngspice.log'})")


def held(folder, header, netlist, fref, band, trim, vd, cm, text=None, cycles=CYCLES):
    """One held control: its line error, the pump's rate and the line error's spread over the read cycles."""
    period = 1 / fref
    params = params_of(fref, band, trim, vd, cm, cycles)
    # the pump's summing nodes take the pump bench's other guesses where the first finds no operating point
    for level in SUM_LEVELS:
        run, log = simulate(folder, deck(header, netlist, {**params, "sumlevel": level}, text))
        if not no_operating_point(log):
            break
    check_run(folder, run, log)
    waves = read_waves(folder / "open.out", PROBES, single_scale=True)
    point = open_point(waves.time, waves, period, SKIP_CYCLES, cycles)
    return {"vd": vd, "sumlevel": level, **point}


def crossing(first, second):
    """The control at which the line error is zero, straight through two held points."""
    slope = (second["error_s"] - first["error_s"]) / (second["vd"] - first["vd"])
    if not slope < 0:
        raise MeasureError(f"the held line's error does not fall with the control ({slope * 1e9:+.4f} ps/mV) "
                           f"between {first['vd']:+.4f} and {second['vd']:+.4f} V")
    return first["vd"] - first["error_s"] / slope


def lock_control(folder, header, netlist, fref, band, trim, cm, jobs=1, guesses=LOCK_GUESSES):
    """The control at which the held line's error is zero, read straight between two short held runs (and a third
    near lock where the two lie well to one side of it), and the runs' points."""
    def run(vd):
        return held(Path(folder) / f"lock_{vd:+.4f}", header, netlist, fref, band, trim, vd, cm, cycles=LOCK_CYCLES)

    with ThreadPoolExecutor(max(1, min(jobs, len(guesses)))) as pool:
        points = list(pool.map(run, guesses))
    vd = crossing(points[0], points[1])

    # the line's slope changes by about 15% over 40 mV, so a lock found well outside the guesses takes one more run
    # there and is read again between it and the nearer guess
    if not min(guesses) - LOCK_MARGIN <= vd <= max(guesses) + LOCK_MARGIN and abs(vd) <= WIDEST_VD:
        nearer = min(points, key=lambda point: abs(point["vd"] - vd))
        points.append(run(vd))
        vd = crossing(nearer, points[-1])
    if abs(vd) > WIDEST_VD:
        raise MeasureError(f"the lock control {vd:+.4f} V lies outside the band (beyond +-{WIDEST_VD} V): band "
                           f"{band}, trim {trim} does not lock at {fref / 1e9:g} GHz")
    return vd, points


def step_schedule(period, dv=STEP_V, spacing=STEP_SPACING, steps=len(STEP_PHASES)):
    """Corners (time, deviation of the held control) of the stepped control, and the run's length in cycles."""
    if not 0 < abs(dv) < 0.05 or spacing < 2 or steps < 1:
        raise MeasureError(f"no step bench with steps of {dv * 1e3:g} mV, {steps} of them {spacing} cycles apart")
    corners, level = [(0.0, 0.0)], 0
    for index in range(steps):
        phase, new = STEP_PHASES[index % len(STEP_PHASES)], STEP_LEVELS[index % len(STEP_LEVELS)]
        centre = (SKIP_CYCLES + index * spacing + phase) * period
        corners += [(centre - STEP_RAMP / 2, level * dv), (centre + STEP_RAMP / 2, new * dv)]
        level = new
    return corners, SKIP_CYCLES + steps * spacing


def step_deck(header, netlist, fref, band, trim, vd, cm, corners, cycles, level):
    """The open-loop deck with the held control as a piecewise linear source through corners (time, deviation of
    vd), written with the probes of the step bench. The unstepped deck takes the same corners at zero, so that both
    runs take the same breakpoints."""
    text = deck(header, netlist, {**params_of(fref, band, trim, vd, cm, cycles), "sumlevel": level})
    for name, node, sign in (("vhp", "hp", +1), ("vhn", "hn", -1)):
        points = " ".join(f"{time:.6e} {cm + sign * (vd + deviation) / 2:.9f}" for time, deviation in corners)
        text, hits = re.subn(rf"^{name} {node} 0 .*$", f"{name} {node} 0 pwl({points})", text, flags=re.M)
        if hits != 1:
            raise MeasureError(f"pump_open.sp has no source {name}")
    probes = " ".join(f"v({name})" for name in STEP_PROBES)
    text, hits = re.subn(r"^wrdata open\.out .*$", f"wrdata open.out {probes}", text, flags=re.M)
    if hits != 1:
        raise MeasureError("pump_open.sp has no wrdata line")
    return text


def step(folder, header, netlist, fref, band, trim, vd, cm, jobs=1, dv=STEP_V, spacing=STEP_SPACING,
         steps=len(STEP_PHASES)):
    """Held gain and lag of the line, its bias and the pump from an open-loop step at the held control vd (the lock
    control, found first, where vd is None). Raises MeasureError where a run fails or the record does not follow
    the lagged law."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / fref
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lock = None
    if vd is None:
        vd, lock = lock_control(folder, header, netlist, fref, band, trim, cm, jobs)
    corners, cycles = step_schedule(period, dv, spacing, steps)
    runs = {"unstepped": [(time, 0.0) for time, _ in corners], "stepped": corners}
    # both runs start from the same operating point, so both take the next summing-node guess where one fails
    with ThreadPoolExecutor(max(1, min(jobs, 2))) as pool:
        for level in SUM_LEVELS:
            done = dict(zip(runs, pool.map(
                lambda name: simulate(folder / name, step_deck(header, netlist, fref, band, trim, vd, cm, runs[name],
                                                               cycles, level)), runs)))
            if not any(no_operating_point(log) for _, log in done.values()):
                break
    waves = {}
    for name, (run, log) in done.items():
        check_run(folder / name, run, log)
        found = read_waves(folder / name / "open.out", STEP_PROBES, single_scale=True)
        clock = differential_crossings(found.time, found["clk_p"], found["clk_n"], "rise")
        check_period(clock, fref, name=f"{name} clock")
        waves[name] = (found.time, found)
    # the record starts at cycle 0, since both runs are alike up to the first step after the pump's settling; the
    # fit drops more of the first cycles the longer the lag it tries, and these must carry no step
    fitted = step_gain(waves["stepped"], waves["unstepped"], period, 0, cycles)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"fref": fref, "band": band, "trim": trim, "vd": vd, "cm": cm, "sumlevel": level, "dv": dv,
            "spacing": spacing, "steps": steps, "skip_cycles": SKIP_CYCLES, "cycles": cycles,
            "gain": fitted["gain"], "lag": fitted["lag"], "lag_ns": fitted["lag_s"] * 1e9,
            "residual_share": fitted["residual_share"], "equations": fitted["equations"], "record": fitted["record"],
            "lock_points": lock,
            "cpu_seconds": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}


def line_common_mode(header):
    """The line bench's control common mode, half the header's supply."""
    match = re.search(r"^\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not match:
        raise MeasureError(f"{header}: no vdd")
    return float(match.group(1)) / 2


def setup(args):
    """The run folder, header and cells of the command line."""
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
    return folder, header, netlist


def characterise(args):
    folder, header, netlist = setup(args)
    if not args.vd:
        raise MeasureError("characterise needs the held controls, --vd")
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


def step_mode(args):
    folder, header, netlist = setup(args)
    try:
        vd = None if args.vd is None else float(args.vd)
    except ValueError:
        raise MeasureError(f"held control {args.vd!r} is not one number") from None
    cm = args.cm if args.cm is not None else line_common_mode(header)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        found = step(folder, header, netlist, args.fref, args.band, args.trim, vd, cm, args.jobs, args.dv,
                     args.spacing, args.steps)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    if found["lock_points"]:
        for point in found["lock_points"]:
            print(f"held {point['vd']:+.4f} V: line error {point['error_s'] * 1e12:+.3f} ps")
        print(f"lock_control = {found['vd']:+.5f}")
    print(f"band {args.band}, trim {args.trim}, {args.fref / 1e9:g} GHz, held control {found['vd']:+.5f} V, steps of "
          f"{found['dv'] * 1e3:g} mV {found['spacing']} cycles apart, {found['cycles']} cycles, the first step "
          f"in cycle {found['skip_cycles']}")
    print(f"sumlevel = {found['sumlevel']}")
    print(f"held_gain = {found['gain']:.4f}")
    print(f"lag_cycles = {found['lag']:.3f}")
    print(f"lag_ns = {found['lag_ns']:.4f}")
    print(f"residual_share = {found['residual_share']:.4f}")
    if args.json:
        Path(args.json).write_text(json.dumps(found, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["characterise", "step"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--json", help="write the points here")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--fref", type=frequency, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--vd", help="held controls, comma separated (step: one control, default the lock control)")
    parser.add_argument("--cm", type=float, help="held common mode of the control, V (default: half the supply)")
    parser.add_argument("--dv", type=float, default=STEP_V, help="step: size of each step of the control, V")
    parser.add_argument("--spacing", type=int, default=STEP_SPACING, help="step: cycles from one step to the next")
    parser.add_argument("--steps", type=int, default=len(STEP_PHASES), help="step: number of steps")
    args = parser.parse_args()
    try:
        if args.mode == "step":
            step_mode(args)
        else:
            characterise(args)
    except MeasureError as error:
        sys.exit(f"open_loop.py: {error}")


if __name__ == "__main__":
    main()
