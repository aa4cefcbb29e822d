#!/usr/bin/env python3
"""Spread bench: the end tap's static offset over a die's threshold mismatch, at one corner and 3.2 GHz.

On the open-loop deck (line, detectors and pump with the strobe's tap loads, the line's bias held near lock), every
transistor of the loop's two detectors and the pump is shifted by one sigma of its own threshold, one at a time,
and the shift of the lock follows from the line error and the pump's rate against the nominal run:
shift = de - d(rate) T / pump slope. The standard deviation is the root sum of squares of those shifts, printed in
total and by device group. The line's own share (delay cells, tree muxes and shapers, as the selector bench varies
them) comes from named seeds on those leaves, and the detector bench's three seeds on the detectors and pump are run
as a check of the sum.
"""

import argparse
import json
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(HERE))

import corner as corners  # noqa: E402
import detector  # noqa: E402
import open_loop  # noqa: E402
import selector_walk as walk  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.spread import lock_shift, seed_sigma, spread  # noqa: E402
from measure.steering import open_gain  # noqa: E402
from mismatch import MismatchError, devices, mismatched, shifted  # noqa: E402

FREF = 3.2e9
TRIM = detector.TRIM
# the loop's own detectors and pump, named as in the open-loop deck
VARIED = [("xxora", "xor_detector", "a"), ("xxorb", "xor_detector", "b"), ("xcp", "charge_pump", "pump")]
# the pump's slope from two controls this far either side of the lock control
SLOPE_STEP_V = 0.01
DETECTOR_SEEDS = detector.SEEDS
LINE_SEEDS = ["one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve"]
GROUPS = [
    ("core pairs", r"[ab]:N(a|b|o)[12]"),
    ("limiter", r"[ab]:Nl[pn]"),
    ("sources", r"[ab]:(Nt[12l]|Nps|Nbd|Nmir|Npd)"),
    ("dummies", r"[ab]:(Ndp[12]|Npdp)"),
    ("pump steering pairs", r"pump:Ns[ab][pn]"),
    ("pump standing sources", r"pump:(Nps[pn]|Npcd|Npg[pnd])"),
    ("pump tails", r"pump:N[abc][ms]\d"),
    ("pump tail routing", r"pump:N[ab][rfl]"),
    ("pump amplifier", r"pump:(Ni[12]|Npa[12]|Npo[12]|Nk[12]|Nt1|Nbo)"),
    ("pump common-mode feedback", r"pump:(Ncr|Ncs|Npcs)"),
    ("pump band and trim mirror", r"pump:(Nps\d|Npb\d|Npsd|Npd|Nnsd|Nnd)"),
    ("pump force logic", r"pump:N[pn](fi|si|e\d|f\d|l\d|h\d|hi)"),
]


class SpreadError(Exception):
    pass


def one_line(text):
    return re.sub(r"\n\+", " ", text)


def with_cells(text, instance, cell, variant, definition):
    text, hits = re.subn(rf"^({instance} .*) {cell}$", rf"\g<1> {cell}{variant}", text, flags=re.M)
    if hits != 1:
        raise SpreadError(f"the deck has no instance {instance} of {cell}")
    return text.replace(".include cells.spice", f".include cells.spice\n{definition}")


def case_deck(cells, case):
    """The open-loop deck with cells.spice still to resolve, for one case: None, ("device", instance, cell,
    device, offset), ("seed", seed) on the detectors and pump, or ("line", seed) on the line's varied leaves."""
    text = one_line(open_loop.DECK.read_text())
    if case is None:
        return text
    kind = case[0]
    try:
        if kind == "device":
            _, instance, cell, device, offset = case
            return with_cells(text, instance, cell, "_spread", shifted(cells, cell, device, offset, "_spread"))
        if kind == "seed":
            for instance, cell, part in VARIED:
                text = with_cells(text, instance, cell, f"_{part}", mismatched(cells, cell, f"{case[1]}/{part}",
                                                                                f"_{part}"))
            return text
        if kind == "line":
            hierarchy = "\n".join((ROOT / "analog" / f"{name}.sp").read_text() for name in open_loop.HIERARCHY)
            original = text.splitlines()
            lines, definitions = walk.seeded_lines(original, hierarchy, cells, case[1])
            if len(lines) != len(original):
                raise SpreadError("the seeded deck lost lines")
            # the loop's own detectors keep no mismatch here; the pump, named xcp, is not varied by the selector's rule
            lines = [old if old.split()[:1] in (["xxora"], ["xxorb"]) else new for old, new in zip(original, lines)]
            return "\n".join(lines).replace(".include cells.spice", ".include cells.spice\n" + "\n".join(definitions))
    except MismatchError as error:
        raise SpreadError(str(error)) from None
    raise SpreadError(f"unknown case {case}")


def measure(folder, header, netlist, jobs, only=None):
    cells = Path(netlist).read_text()
    bench = detector.Bench(folder, header, netlist, jobs)
    band, vd, _ = bench.pick(FREF)
    cm = open_loop.line_common_mode(header)
    period = 1 / FREF

    cases = [("nominal", None, vd), ("below", None, vd - SLOPE_STEP_V), ("above", None, vd + SLOPE_STEP_V)]
    sigmas = {}
    for instance, cell, part in VARIED:
        for device, sigma in devices(cells, cell):
            name = f"{part}:{device}"
            if only and not re.fullmatch(only, name):
                continue
            sigmas[name] = sigma
            cases.append((name, ("device", instance, cell, device, sigma), vd))
    if not only:
        cases += [(f"seed_{seed}", ("seed", seed), vd) for seed in DETECTOR_SEEDS]
        cases += [(f"line_{seed}", ("line", seed), vd) for seed in LINE_SEEDS]

    def run(case):
        name, spec, control = case
        folder_name = re.sub(r"[^A-Za-z0-9_]", "_", name)
        return name, open_loop.held(folder / "cases" / folder_name, header, netlist, FREF, band, TRIM, control, cm,
                                    case_deck(cells, spec))

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        points = dict(pool.map(run, cases))
    nominal = points["nominal"]
    slope = open_gain([{"vd": vd - SLOPE_STEP_V, **points["below"]}, {"vd": vd, **nominal},
                       {"vd": vd + SLOPE_STEP_V, **points["above"]}], period)
    pump_slope = slope["pump_v_per_s"]
    shifts = {name: lock_shift(nominal, points[name], pump_slope, period) for name in sigmas}
    found = spread(shifts, GROUPS, expected=list(sigmas))
    if only:
        return {"band": band, "trim": TRIM, "vd": vd, "pump_slope": pump_slope,
                "line_s_per_v": slope["line_s_per_v"], "sigma_s": found["sigma"], "groups": found["groups"],
                "shifts_s": shifts, "sigmas_v": sigmas}
    detectors = spread({k: v for k, v in shifts.items() if not k.startswith("pump:")}, GROUPS)["sigma"]
    pump = spread({k: v for k, v in shifts.items() if k.startswith("pump:")}, GROUPS)["sigma"]
    line_shifts = [lock_shift(nominal, points[f"line_{seed}"], pump_slope, period) for seed in LINE_SEEDS]
    line = seed_sigma(line_shifts)
    checks = []
    for seed in DETECTOR_SEEDS:
        draws = {}
        for instance, cell, part in VARIED:
            block = mismatched(cells, cell, f"{seed}/{part}", "_check")
            for device_line in block.splitlines():
                if device_line.startswith("N"):
                    value = re.search(r"delvtrand=(\S+)", device_line)
                    draws[f"{part}:{device_line.split()[0]}"] = float(value[1])
        summed = sum(shifts[name] * draws[name] / sigmas[name] for name in sigmas)
        checks.append((seed, summed, lock_shift(nominal, points[f"seed_{seed}"], pump_slope, period)))
    return {"band": band, "trim": TRIM, "vd": vd, "pump_slope": pump_slope,
            "line_s_per_v": slope["line_s_per_v"], "sigma_s": found["sigma"], "groups": found["groups"],
            "detectors_sigma_s": detectors, "pump_sigma_s": pump, "line_sigma_s": line["sigma"],
            "line_mean_s": line["mean"], "line_shifts_s": dict(zip(LINE_SEEDS, line_shifts)),
            "shifts_s": shifts, "sigmas_v": sigmas, "checks": checks}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--netlist", help="development: cells in place of analog/")
    parser.add_argument("--only", help="development: the devices whose names match this pattern, and no seeds")
    args = parser.parse_args()
    name = corners.ALIASES.get(args.corner, args.corner)
    folder, header, cells = corners.run_folder(args.out or ROOT / "build" / "spread" / name, name,
                                               open_loop.LEAVES, netlist=args.netlist)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        found = measure(folder, header, cells, args.jobs, args.only)
    except (SpreadError, MeasureError, MismatchError, detector.BenchError) as error:
        raise SystemExit(f"spread.py: {error}")
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    (folder / "spread.json").write_text(json.dumps(found, indent=1) + "\n")
    ps = 1e12
    print(f"band {found['band']}, trim {found['trim']}, held control {found['vd']:+.4f} V, "
          f"{open_loop.CYCLES} cycles a run read from cycle {open_loop.SKIP_CYCLES}")
    print(f"sigma_ps = {found['sigma_s'] * ps:.4f}")
    if args.only:
        print(f"only the devices matching {args.only}: sigma {found['sigma_s'] * ps:.4f} ps, pump slope "
              f"{found['pump_slope'] * 1e-9:.4f} mV a cycle per ps, line {found['line_s_per_v'] * 1e9:.4f} ps/mV")
        for group, value in found["groups"].items():
            print(f"group {group}: {value * ps:.4f} ps")
        for name, value in sorted(found["shifts_s"].items(), key=lambda item: -abs(item[1])):
            print(f"{name} {value * ps:+.3f}")
        return 0
    print(f"detectors_sigma_ps = {found['detectors_sigma_s'] * ps:.4f}")
    print(f"pump_sigma_ps = {found['pump_sigma_s'] * ps:.4f}")
    print(f"line_sigma_ps = {found['line_sigma_s'] * ps:.4f}")
    print(f"line_mean_ps = {found['line_mean_s'] * ps:.4f}")
    for group, value in found["groups"].items():
        print(f"group {group}: {value * ps:.4f} ps")
    largest = sorted(found["shifts_s"].items(), key=lambda item: -abs(item[1]))[:12]
    print("largest: " + ", ".join(f"{name} {value * ps:+.3f}" for name, value in largest))
    for seed, summed, run in found["checks"]:
        print(f"check {seed}: summed {summed * ps:+.3f} ps, run {run * ps:+.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
