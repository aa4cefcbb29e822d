#!/usr/bin/env python3
"""DNL and INL of the strobe over its 128 codes and the wrap at 3.2 GHz, composed in two steps for each seed: the
line, detectors and pump locked with the seed's mismatch on every leaf (benches/selector_lock.py), then the trees,
interpolator and output buffer on the line's replayed taps with the same mismatch (benches/selector_replay.py).

Band, trim and the lock control are found once for the corner. The walk of the codes with the logic in
co-simulation (benches/selector_walk.py, make selector) is the reference that this bench is compared with."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT))

import corner as corners  # noqa: E402
import detector  # noqa: E402
import loop  # noqa: E402
import selector_lock as lock  # noqa: E402
import selector_replay as replay  # noqa: E402
import selector_walk as walk  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.compose import die_error  # noqa: E402
from measure.linearity import extremes  # noqa: E402
from mismatch import SIGMA_ONE_FIN_V  # noqa: E402

FREF = 3.2e9
# two ngspice runs at a time, under signoff too, since its last rows and its faults leave cores idle
JOBS = 2
SEEDS = walk.SEEDS
LEAVES = sorted(set(lock.LEAVES) | set(replay.LEAVES) | {"rc_timer"})

child_cpu = walk.child_cpu


def run(folder, header, cells, seeds, vdd):
    """Settings, the locked line of every seed and its replay: the figures of each seed and the log."""
    band, vd, trim, log = walk.find_settings(folder / "settings", header, cells, FREF, jobs=JOBS)
    log.append(f"band {band}, trim {trim}, lock control {vd:+.4f} V")
    locked, guess = lock.lock_seeds(folder / "lock", header, cells, FREF, band, trim, vd,
                                    [seed for seed in seeds if seed != "nominal"], jobs=JOBS)
    log.append(f"summing-node guess {guess} of the lock runs")
    results = {}
    for seed in seeds:
        begin = child_cpu()
        # the nominal line's taps replay without mismatch
        figures, settle = replay.replay(folder / "replay" / seed, header, cells, folder / "lock" / seed / "taps.txt",
                                        None if seed == "nominal" else seed, fref=FREF, vdd=vdd)
        results[seed] = {"lock": locked[seed][1], "figures": figures, "settle": settle,
                         "replay_cpu": child_cpu() - begin}
    return band, trim, vd, locked, guess, results, log


def worst(results):
    """The worst of each sign of DNL and INL over the seeds, the largest split, the die whose end tap's rising edge
    lies furthest from lock (the specification's static phase error on a whole die, its mismatch on every leaf) and
    the largest settling figure and replay step count. The nominal run is no die, so a run of it alone has no die
    figure."""
    if not results:
        raise MeasureError("no seeds")
    dnl, inl = [], []
    for result in results.values():
        dnl += extremes([value for _, value in result["figures"]["dnl"]])
        inl += extremes([value for _, value in result["figures"]["inl"]])
    dies = {seed: result["lock"]["rise_s"] for seed, result in results.items() if seed != "nominal"}
    return {"dnl": (max(dnl), min(dnl)), "inl": (max(inl), min(inl)),
            "split_s": max(abs(result["lock"]["split_s"]) for result in results.values()),
            "die": die_error(dies) if dies else None,
            "settling_s": max((result["settle"]["worst_s"] for result in results.values()), key=abs),
            "replay_steps": max(result["settle"]["steps"] for result in results.values())}


def table(results):
    rows = ["seed code dnl_lsb inl_lsb"]
    for seed, result in results.items():
        steps = dict(result["figures"]["dnl"])
        rows += [f"{seed} {code} {steps[code]:.5f} {value:.5f}" for code, value in result["figures"]["inl"]]
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--seeds", nargs="+", default=list(SEEDS), choices=["nominal", *SEEDS],
                        help="development: fewer seeds, or nominal for the line and selector without mismatch")
    parser.add_argument("--set", action="append", default=[], help="outside signoff: a parameter, name=value")
    parser.add_argument("--out", help="run folder outside signoff")
    args = parser.parse_args()
    signoff = "SIGNOFF_DIR" in os.environ
    if signoff and (args.seeds != list(SEEDS) or args.set):
        raise SystemExit("selector.py: under signoff the bench runs the three seeds with the corner's parameters")
    name = corners.ALIASES.get(args.corner, args.corner)
    folder, header, cells = corners.run_folder(args.out or ROOT / "build" / "selector_composed" / name, name, LEAVES,
                                               args.set)
    try:
        vdd = loop.header_vdd(header)
    except loop.BenchError as error:
        raise SystemExit(f"selector.py: {error}")
    print(f"mismatch: threshold sigma {SIGMA_ONE_FIN_V * 1e3:g} mV for one fin over the root of the fin count, on "
          f"every device of the line cells, the loop's detectors and pump, the trees, interpolator and output "
          f"buffer; seeds {', '.join(args.seeds)}", file=sys.stderr)
    before = child_cpu()
    try:
        band, trim, vd, locked, guess, results, log = run(folder, header, cells, args.seeds, vdd)
    except (lock.BenchError, replay.BenchError, walk.BenchError, detector.BenchError, MeasureError) as error:
        print(f"cpu_seconds = {child_cpu() - before:.1f}")
        raise SystemExit(f"selector.py: {error}")
    for line in log:
        print(line, file=sys.stderr)
    print(f"e_nominal_ps = {locked['nominal'][1]['error_s'] * 1e12:.4f}")
    print(f"split_nominal_ps = {locked['nominal'][1]['split_s'] * 1e12:.4f}")
    for seed, result in results.items():
        steps = extremes([value for _, value in result["figures"]["dnl"]])
        levels = extremes([value for _, value in result["figures"]["inl"]])
        settle = result["settle"]
        print(f"seed {seed}: DNL {steps[0]:+.3f} / {steps[1]:+.3f} LSB, INL {levels[0]:+.3f} / {levels[1]:+.3f} LSB, "
              f"end tap {result['lock']['error_s'] * 1e12:+.2f} ps, split {result['lock']['split_s'] * 1e12:+.2f} ps, "
              f"settling {settle['worst_s'] * 1e12:+.3f} ps at state {settle['state']}, replay at {settle['steps']} steps a period, "
              f"{result['replay_cpu']:.0f} CPU s", file=sys.stderr)
        if seed != "nominal":
            print(f"e_{seed}_ps = {result['lock']['error_s'] * 1e12:.4f}")
            print(f"split_{seed}_ps = {result['lock']['split_s'] * 1e12:.4f}")
            print(f"rise_{seed}_ps = {result['lock']['rise_s'] * 1e12:.4f}")
        print(f"dnl_{seed}_lsb = {steps[0]:.4f}")
        print(f"dnl_{seed}_lsb = {steps[1]:.4f}")
        print(f"inl_{seed}_lsb = {levels[0]:.4f}")
        print(f"inl_{seed}_lsb = {levels[1]:.4f}")
    try:
        found = worst(results)
    except MeasureError as error:
        raise SystemExit(f"selector.py: {error}")
    print(f"dnl_lsb = {found['dnl'][0]:.4f}")
    print(f"dnl_lsb = {found['dnl'][1]:.4f}")
    print(f"inl_lsb = {found['inl'][0]:.4f}")
    print(f"inl_lsb = {found['inl'][1]:.4f}")
    print(f"split_ps = {found['split_s'] * 1e12:.4f}")
    if found["die"] is not None:
        seed, error = found["die"]
        print(f"die_static_error_ps = {abs(error) * 1e12:.4f}")
        print(f"die_static_error_signed_ps = {error * 1e12:.4f}")
        print(f"die_static_error_seed = {SEEDS.index(seed) + 1}")
    print(f"settling_ps = {found['settling_s'] * 1e12:.4f}")
    print(f"sum_guess = {guess}")
    print(f"replay_steps = {found['replay_steps']}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    (folder / "linearity.txt").write_text(table(results))
    total = child_cpu() - before
    print(f"cpu_seconds_per_seed = {total / len(results):.1f}")
    print(f"cpu_seconds = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
