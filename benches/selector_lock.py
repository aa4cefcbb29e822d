#!/usr/bin/env python3
"""The selector bench's first step: the line, bias, detectors and pump locked at 3.2 GHz with every tap load in
place and each seed's mismatch, the end tap's error and the line's crossing split of every seed, and the taps of
the last cycle recorded.

Band, trim and the lock control come once for the corner, without mismatch, from the line and rc_timer benches.
The line locks from that control without mismatch first, and each seed runs on from its lock."""

import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT))

import corner as corners  # noqa: E402
import detector  # noqa: E402
import selector_walk as walk  # noqa: E402
from measure import MeasureError, differential_crossings, read_waves  # noqa: E402
from measure.compose import tap_split  # noqa: E402
from measure.offset import read_raw_last, snapshot_lines  # noqa: E402

DECK = ROOT / "benches" / "block" / "pump_loop.sp"
LEAVES = ["delay_cell", "band_buffer", "bias_vi", "xor_detector", "charge_pump", "cml_to_cmos", "mux2", "edge_shaper"]
HIERARCHY = ["delay_line", "mux_tree"]
FREF = 3.2e9
SEEDS = walk.SEEDS
PRESET_CYCLES = 14
# the split and error are averaged over the last cycles
READ_CYCLES = 4
# the end tap may still move this much over the last two cycles, 0.04 LSB at 3.2 GHz
SETTLED_PS = 0.1
# the loop's retention near lock, the largest of the detector bench's fits at tt, ss and ff (0.670 and 0.660 at tt
# and ff in the CI run of 0e8fe70, 0.829 at ss with 40 preset cycles), and the largest shift a seed has made
# (11.03 ps over fifteen dies a corner)
RETENTION = 0.83
LARGEST_SHIFT_PS = 12.0
# cycles for that shift to fall to half of SETTLED_PS
SEED_CYCLES = math.ceil(math.log(SETTLED_PS / 2 / LARGEST_SHIFT_PS) / math.log(RETENTION))
LONGEST_STEP = 1.5625e-12
TAPS = [f"tap{tap}{side}" for tap in range(9) for side in "pn"]
PROBES = TAPS + ["vcp", "vcn"]


class BenchError(Exception):
    pass


class LockBench(detector.Bench):
    """The detector bench's deck and runs, with its pump named as in the strobe, the seed's mismatch on every
    varied instance and the taps written out."""

    def deck(self, params, seed=None, snapshot=None, raw=False):
        text = DECK.read_text().replace("xcp xap", "xpump xap").replace("v(xcp.", "v(xpump.")
        # one line an instance, so that each finds its cell
        text = re.sub(r"\n\+", " ", text)
        text = text.replace(".include header.spice", f".include {self.header}")
        hierarchy = "\n".join((ROOT / "analog" / f"{name}.sp").read_text() for name in HIERARCHY)
        definitions = []
        if seed is not None:
            lines, definitions = walk.seeded_lines(text.splitlines(), hierarchy, Path(self.cells).read_text(),
                                                       seed)
            text = "\n".join(lines)
        text = text.replace(".include cells.spice", f".include {self.cells}\n"
                            + "\n".join(f".include {ROOT / 'analog' / (name + '.sp')}" for name in HIERARCHY)
                            + ("\n" + "\n".join(definitions) if definitions else ""))
        for key, value in params.items():
            text, hits = re.subn(rf"(\.param[^\n]*\s){key}=\S+", rf"\g<1>{key}={value}", text)
            if hits != 1:
                raise BenchError(f"the deck has no parameter {key}")
        if snapshot is not None:
            text, hits = re.subn(r"^\.ic .*$", f".include {snapshot}", text, flags=re.M)
            if hits != 1:
                raise BenchError("the deck has no .ic line")
        text, hits = re.subn(r"^wrdata loop\.out .*$", "wrdata loop.out " + " ".join(f"v({name})" for name in PROBES),
                             text, flags=re.M)
        if hits != 1:
            raise BenchError("the deck has no wrdata line")
        if raw:
            text = text.replace('echo "loop bench done"', 'set filetype=binary\nwrite state.raw\necho "loop bench done"')
        return text


def settled(folder, fref, cycles):
    """End tap errors of every cycle, the split and error over the last cycles, and the last cycle's taps."""
    period = 1 / fref
    try:
        waves = read_waves(folder / "loop.out", PROBES, single_scale=True)
    except MeasureError as error:
        raise BenchError(f"{folder.name}: {error}") from None
    if waves.time[-1] < cycles * period * (1 - 1e-6):
        raise BenchError(f"{folder.name}: the run stopped at {waves.time[-1] * 1e9:.3f} ns")
    starts = differential_crossings(waves.time, waves["tap0p"], waves["tap0n"], "rise")
    ends = differential_crossings(waves.time, waves["tap8p"], waves["tap8n"], "rise")
    errors = [float(ends[ends > start][0] - start - period / 2) for start in starts if len(ends[ends > start])]
    if len(errors) < cycles - 2:
        raise BenchError(f"{folder.name}: {len(errors)} line delays in {cycles} cycles")
    drift = abs(errors[-1] - errors[-3]) * 1e12
    if drift > SETTLED_PS:
        raise BenchError(f"{folder.name}: the end tap still moves {drift:.3f} ps over its last two cycles")
    keep = waves.time >= waves.time[-1] - READ_CYCLES * period
    last = waves.time >= waves.time[-1] - period
    found = tap_split(waves.time[keep], {name: waves[name][keep] for name in TAPS}, period)
    lines = [" ".join(f"{waves.time[index] - waves.time[last][0]:.6e}" if column == "time" else
                      f"{waves[column][index]:.6f}" for column in ["time"] + TAPS)
             for index in range(len(waves.time)) if last[index]]
    (folder / "taps.txt").write_text("# time " + " ".join(TAPS) + "\n" + "\n".join(lines) + "\n")
    return errors, found


def lock_seeds(folder, header, cells, fref, band, trim, vd, seeds=SEEDS, jobs=1, steps=200):
    """The nominal and every seed locked: their end tap errors, splits and errors over the last cycles, and the
    summing-node guess that the runs took (1 for the first)."""
    period = 1 / fref
    params = {"tclk": f"{period:.6e}", "step": f"{min(period / steps, LONGEST_STEP):.4e}",
              **{f"b{n}": int(band >= n) for n in range(1, 6)}, **{f"t{n}": (trim >> n) & 1 for n in range(5)}}
    bench = LockBench(folder, header, cells, jobs)
    # the nominal line locks from the control that the line bench found, and each seed runs on from its lock
    cycles = PRESET_CYCLES + SEED_CYCLES
    nominal = bench.run("nominal", {**params, "vd0": f"{vd:.5f}", "cycles": cycles}, raw=True)
    names, row = read_raw_last(nominal / "state.raw")
    snapshot = folder / "lock_state.ic"
    snapshot.write_text("\n".join(snapshot_lines(names, row)) + "\n")
    (nominal / "state.raw").unlink()
    found = {"nominal": settled(nominal, fref, cycles)}
    continued = {**params, "cycles": SEED_CYCLES}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        folders = list(pool.map(lambda seed: bench.run(seed, continued, seed, snapshot), seeds))
    found.update({seed: settled(path, fref, SEED_CYCLES) for seed, path in zip(seeds, folders)})
    return found, bench.guess


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--seeds", nargs="*", default=list(SEEDS))
    # two ngspice runs at a time, under signoff too, since its last rows and its faults leave cores idle
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    name = corners.ALIASES.get(args.corner, args.corner)
    folder, header, cells = corners.run_folder(args.out or ROOT / "build" / "selector_lock" / name, name,
                                               sorted(set(LEAVES) | {"rc_timer"}))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        band, vd, trim, log = walk.find_settings(folder / "settings", header, cells, FREF)
        found, guess = lock_seeds(folder, header, cells, FREF, band, trim, vd, args.seeds, args.jobs)
    except (BenchError, detector.BenchError, walk.BenchError, MeasureError) as error:
        raise SystemExit(f"selector_lock.py: {error}")
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    for line in log:
        print(line, file=sys.stderr)
    print(f"band {band}, trim {trim}, lock control {vd:+.4f} V", file=sys.stderr)
    for case, (errors, figures) in found.items():
        print(f"{case}: end tap " + " ".join(f"{value * 1e12:+.2f}" for value in errors) + " ps", file=sys.stderr)
        print(f"e_{case}_ps = {figures['error_s'] * 1e12:.4f}")
        print(f"split_{case}_ps = {figures['split_s'] * 1e12:.4f}")
    print(f"sum_guess = {guess}")
    seeds = [case for case in found if case != "nominal"]
    if seeds:
        print(f"split_ps = {max(abs(found[case][1]['split_s']) for case in seeds) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
