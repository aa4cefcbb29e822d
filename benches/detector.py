#!/usr/bin/env python3
"""Static offset of the detectors and pump with threshold mismatch, on the line's own taps at 3.2 GHz."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "block"))

import corner as corners  # noqa: E402
import line  # noqa: E402
from measure import MeasureError, differential_crossings, read_waves  # noqa: E402
from measure.offset import largest, read_raw_last, settled_shifts, snapshot_lines  # noqa: E402
from mismatch import SIGMA_ONE_FIN_V, MismatchError, mismatched  # noqa: E402
from pump import SUM_LEVELS  # noqa: E402

DECK = ROOT / "benches" / "block" / "pump_loop.sp"
LEAVES = ["delay_cell", "band_buffer", "bias_vi", "xor_detector", "charge_pump", "cml_to_cmos", "mux2", "edge_shaper"]
HIERARCHY = ["delay_line", "mux_tree"]
SEEDS = ["alder", "birch", "cedar"]
# each seed's draw goes to detector a, detector b and the pump; the dummy detectors keep none
MISMATCHED = [("xxora", "xor_detector", "a"), ("xxorb", "xor_detector", "b"), ("xcp", "charge_pump", "pump")]
FREF = 3.2e9
# with C at 250 fF, trim 31 keeps within 3% the gain a cycle that trim 8 gave with 100 fF, for which the cycle counts
# below were set
TRIM = 31
LEVELS = (-0.3, -0.15, 0.0, 0.15)
AIM_VD = -0.1
# the preset starts up to 5 ps from lock, and at ss the loop keeps about 0.89 of an error a cycle: 40 cycles leave
# under 0.05 ps, where 14 left about 0.4 ps of the nominal's own settling at ss
PRESET_CYCLES = 40
RUN_CYCLES = 12
# the first cycles after a seed is applied carry the settling of the mismatched blocks' own nodes
SKIP_CYCLES = 2
LONGEST_STEP = 1.5625e-12
PROBES = ["tap0p", "tap0n", "tap4p", "tap4n", "tap8p", "tap8n", "vcp", "vcn", "xap", "xan", "xbp", "xbn",
          "xcp.sp", "xcp.sn"]


class BenchError(Exception):
    pass


def bits(band, trim):
    values = {f"b{n}": int(band >= n) for n in range(1, 6)}
    values.update({f"t{n}": (trim >> n) & 1 for n in range(5)})
    return values


def lock_control(delays, levels, half_period):
    """Control at which the line delay is half a period, by interpolation of log delay between levels.

    The delay must fall as the control rises; a half period outside the levels gives None."""
    if len(delays) != len(levels) or len(levels) < 2:
        raise BenchError("one delay for each level is needed")
    if any(later >= earlier for earlier, later in zip(delays, delays[1:])):
        raise BenchError(f"the line delay does not fall as the control rises: {delays}")
    target = math.log(half_period)
    for (x0, d0), (x1, d1) in zip(zip(levels, delays), zip(levels[1:], delays[1:])):
        if d1 <= half_period <= d0:
            y0, y1 = math.log(d0), math.log(d1)
            return x0 + (target - y0) / (y1 - y0) * (x1 - x0)
    return None


class Bench:
    def __init__(self, folder, header, cells, jobs):
        self.folder, self.header, self.cells, self.jobs = folder, header, cells, jobs
        # the summing-node guess that the runs took, 1 for the first of SUM_LEVELS, the largest over the runs
        self.guess = 1

    def pick(self, fref):
        """Band whose lock control lies nearest AIM_VD, from the line's delay at a few controls."""
        setup = line.make_setup(self.header, self.cells)
        period = 1 / fref
        guess = min(range(6), key=lambda band: abs(math.log(line.NOMINAL_PS[band] * line.corner_factor(setup)
                                                            * 1e-12 / (period / 2))))
        bands = sorted({max(0, guess - 1), guess, min(5, guess + 1)})
        try:
            found = line.characterise(setup, self.folder / "line", bands=bands, levels=LEVELS, jobs=self.jobs)
        except MeasureError as error:
            raise BenchError(f"line: {error}") from None
        choices = []
        for row in found["bands"]:
            vd = lock_control([delay * 1e-12 for delay in row["delay_ps"]], found["vd"], period / 2)
            if vd is not None:
                choices.append((abs(vd - AIM_VD), row["band"], vd))
        if not choices:
            raise BenchError(f"no band of {bands} reaches a half period of {period / 2 * 1e12:.1f} ps "
                             f"between controls {LEVELS[0]} and {LEVELS[-1]} V")
        _, band, vd = min(choices)
        return band, vd, found["cpu_seconds"]

    def deck(self, params, seed=None, snapshot=None, raw=False):
        text = DECK.read_text()
        text = text.replace(".include header.spice", f".include {self.header}")
        text = text.replace(".include cells.spice", f".include {self.cells}\n"
                            + "\n".join(f".include {ROOT / 'analog' / (name + '.sp')}" for name in HIERARCHY))
        for key, value in params.items():
            text, hits = re.subn(rf"(\.param[^\n]*\s){key}=\S+", rf"\g<1>{key}={value}", text)
            if hits != 1:
                raise BenchError(f"the deck has no parameter {key}")
        if seed is not None:
            cells = Path(self.cells).read_text()
            extra = []
            for instance, cell, part in MISMATCHED:
                try:
                    extra.append(mismatched(cells, cell, f"{seed}/{part}", f"_{part}"))
                except MismatchError as error:
                    raise BenchError(str(error)) from None
                text, hits = re.subn(rf"^({instance} .*) {cell}$", rf"\g<1> {cell}_{part}", text, flags=re.M)
                if hits != 1:
                    raise BenchError(f"the deck has no instance {instance} of {cell}")
            text = text.replace(f".include {self.cells}", f".include {self.cells}\n" + "\n".join(extra))
        if snapshot is not None:
            text, hits = re.subn(r"^\.ic .*$", f".include {snapshot}", text, flags=re.M)
            if hits != 1:
                raise BenchError("the deck has no .ic line")
        probes = " ".join(f"v({name})" for name in PROBES)
        text, hits = re.subn(r"^wrdata loop\.out .*$", f"wrdata loop.out {probes}", text, flags=re.M)
        if hits != 1:
            raise BenchError("the deck has no wrdata line")
        if raw:
            text = text.replace('echo "loop bench done"', 'set filetype=binary\nwrite state.raw\necho "loop bench done"')
        return text

    def run(self, name, params, seed=None, snapshot=None, raw=False):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        # a run whose operating point fails takes the pump bench's other guesses of the summing nodes
        for attempt, level in enumerate(SUM_LEVELS):
            (folder / "loop.sp").write_text(self.deck({**params, "sumlevel": level}, seed, snapshot, raw))
            run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
            log = run.stdout + run.stderr
            if "operating point could not be simulated" not in log:
                break
        self.guess = max(self.guess, attempt + 1)
        (folder / "ngspice.log").write_text(log)
        bad = [line for line in log.splitlines()
               if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small", line)]
        if run.returncode or bad or "loop bench done" not in run.stdout:
            raise BenchError(f"{name}: ngspice failed: {bad[:2] or run.returncode}")
        return folder


def cycle_errors(folder, fref, cycles):
    """Line delay error of every reference cycle of a run, from each rising edge of tap0 to the next of tap8."""
    try:
        waves = read_waves(folder / "loop.out", PROBES, single_scale=True)
    except MeasureError as error:
        raise BenchError(f"{folder.name}: {error}") from None
    period = 1 / fref
    if waves.time[-1] < cycles * period * (1 - 1e-6):
        raise BenchError(f"{folder.name}: the run stopped at {waves.time[-1] * 1e9:.3f} ns")
    starts = differential_crossings(waves.time, waves["tap0p"], waves["tap0n"], "rise")
    ends = differential_crossings(waves.time, waves["tap8p"], waves["tap8n"], "rise")
    errors = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            break
        errors.append(float(later[0] - start - period / 2))
    if len(errors) < cycles - 2:
        raise BenchError(f"{folder.name}: {len(errors)} line delays in {cycles} cycles")
    if any(abs(error) > period / 8 for error in errors):
        raise BenchError(f"{folder.name}: the line strays more than 45 degrees from lock")
    return errors, waves


def sources(waves, fref, cycles):
    """Levels behind the nominal offset, averaged over the last cycles of the run: the tap duty cycles, the
    detector outputs and the pump's summing nodes."""
    period = 1 / fref
    keep = waves.time >= waves.time[-1] - cycles * period
    time = waves.time[keep]
    found = {}
    for tap in ("tap0", "tap4", "tap8"):
        rise = differential_crossings(time, waves[f"{tap}p"][keep], waves[f"{tap}n"][keep], "rise")
        fall = differential_crossings(time, waves[f"{tap}p"][keep], waves[f"{tap}n"][keep], "fall")
        if len(rise) < 2 or len(fall) < 1:
            raise BenchError(f"too few edges of {tap}")
        highs = [float(fall[fall > start][0] - start) for start in rise[:-1] if len(fall[fall > start])]
        found[f"{tap}_duty_pct"] = 100 * sum(highs) / len(highs) / period
    span = time[-1] - time[0]

    def mean(name):
        return float(((waves[name][keep][1:] + waves[name][keep][:-1]) / 2 * (time[1:] - time[:-1])).sum() / span)

    found["xor_a_mean_mv"] = 1e3 * (mean("xap") - mean("xan"))
    found["xor_b_mean_mv"] = 1e3 * (mean("xbp") - mean("xbn"))
    found["summing_apart_mv"] = 1e3 * (mean("xcp.sp") - mean("xcp.sn"))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--out", help="run folder outside signoff")
    # two ngspice runs at a time, under signoff too, since its last rows and its faults leave cores idle
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", help="development: cells in place of analog/")
    args = parser.parse_args()

    name = corners.ALIASES.get(args.corner, args.corner)
    folder, header, cells = corners.run_folder(args.out or ROOT / "build" / "detector" / name, name, LEAVES,
                                               netlist=args.netlist)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench = Bench(folder, header, cells, args.jobs)
    try:
        figures, log = measure(bench, FREF)
        figures["sum_guess"] = bench.guess
    except (BenchError, MeasureError) as error:
        raise SystemExit(f"detector.py: {error}")
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    (folder / "detector.log").write_text("\n".join(log) + "\n")
    for line_text in log:
        print(line_text, file=sys.stderr)
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")
    return 0


def measure(bench, fref, band=None, trim=TRIM, vd=None):
    """Offsets of the nominal and of every seed: each seed runs from the nominal's locked state, and its settled
    shift from the nominal is added to the nominal's last error."""
    if band is None:
        band, vd, _ = bench.pick(fref)
    offsets, nominal, fit, runs = seed_offsets(bench, fref, band, trim, vd)
    worst = largest(offsets)
    found = sources(runs[0][1], fref, RUN_CYCLES // 2)

    log = [f"band {band}, trim {trim}, lock control {vd:+.4f} V, {PRESET_CYCLES} cycles to lock, then "
           f"{RUN_CYCLES} cycles for the nominal and each seed from that state",
           f"threshold offsets of {SIGMA_ONE_FIN_V * 1e3:g} mV / sqrt(nfin) on every transistor of detectors a and b "
           "and the pump, from named seeds",
           f"shift from the nominal fitted with a shared retention of {fit['retention']:.4f} per cycle, residual "
           f"{fit['residual'] * 1e12:.3f} ps"]
    for case, (errors, _), offset in zip(["nominal"] + SEEDS, runs, [nominal] + offsets):
        log.append(f"{case}: {offset:+.3f} ps, errors " + " ".join(f"{value * 1e12:+.2f}" for value in errors))
    log.append(f"worst seed {SEEDS[worst]}, {offsets[worst]:+.3f} ps")
    log.append("nominal sources: " + ", ".join(f"{key} {value:+.3f}" for key, value in found.items()))

    figures = {"band": band, "trim": trim, "offset_ps": abs(offsets[worst]), "offset_signed_ps": offsets[worst],
               "nominal_offset_ps": nominal,
               "nominal_offset_abs_ps": abs(nominal), "retention": fit["retention"], "worst_seed": worst}
    figures |= {f"offset_{seed}_ps": value for seed, value in zip(SEEDS, offsets)}
    figures |= {f"nominal_{key}": value for key, value in found.items()}
    return figures, log


def seed_offsets(bench, fref, band, trim, vd):
    """Offset of every seed in ps, the nominal's, the shift fit, and the runs (errors and waves), nominal first."""
    period = 1 / fref
    params = {"tclk": f"{period:.6e}", "step": f"{min(period / 200, LONGEST_STEP):.4e}", **bits(band, trim)}
    preset = bench.run("preset", {**params, "vd0": f"{vd:.5f}", "cycles": PRESET_CYCLES}, raw=True)
    names, row = read_raw_last(preset / "state.raw")
    snapshot = bench.folder / "lock_state.ic"
    snapshot.write_text("\n".join(snapshot_lines(names, row)) + "\n")
    (preset / "state.raw").unlink()

    cases = [("nominal", None)] + [(seed, seed) for seed in SEEDS]
    continued = {**params, "cycles": RUN_CYCLES}
    with ThreadPoolExecutor(max(1, bench.jobs)) as pool:
        folders = list(pool.map(lambda case: bench.run(case[0], continued, case[1], snapshot), cases))
    runs = [cycle_errors(folder, fref, RUN_CYCLES) for folder in folders]
    fit = settled_shifts(runs[0][0], [errors for errors, _ in runs[1:]], skip=SKIP_CYCLES)
    nominal = runs[0][0][-1] * 1e12
    return [nominal + shift * 1e12 for shift in fit["shifts"]], nominal, fit, runs


if __name__ == "__main__":
    sys.exit(main())
