#!/usr/bin/env python3
"""Band coverage of the delay line at one corner: the line with its tap loads, the lock window and the lock taps."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import line  # noqa: E402
from measure import MeasureError  # noqa: E402

WINDOW_DECK = ROOT / "benches" / "block" / "clocked_window.sp"
WINDOW_HIERARCHY = ["phase_window"]
CELLS = line.LEAVES + ["window_delay", "retime_flop"]
LOCK_FREF = 3.2e9
MONOTONIC_TOLERANCE = 1e-3


# band figures

def read_characterisation(path):
    """A line characterisation from its JSON file, with the keys that the figures need."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable characterisation ({error})") from None
    try:
        levels = [float(value) for value in data["vd"]]
        bands = [{"band": int(entry["band"]), "delay_ps": [float(value) for value in entry["delay_ps"]],
                  "rail_delay_ps": {side: float(entry["rail_delay_ps"][side]) for side in ("slow", "fast")}}
                 for entry in data["bands"]]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: characterisation without {error}") from None
    return {"vd": levels, "bands": bands}


def band_table(data):
    """Range of each band over the control levels, in delay and in reference, and its delay gain at both ends."""
    levels = data["vd"]
    if len(levels) < 3 or any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError(f"control levels must be three or more and rise: {levels}")
    table = {}
    for entry in data["bands"]:
        band, delays = entry["band"], entry["delay_ps"]
        if band in table:
            raise MeasureError(f"band {band} appears twice")
        if len(delays) != len(levels):
            raise MeasureError(f"band {band}: {len(delays)} delays for {len(levels)} levels")
        if any(not math.isfinite(value) or value <= 0 for value in delays):
            raise MeasureError(f"band {band}: delays must be positive: {delays}")
        for earlier, later in zip(delays, delays[1:]):
            if later > earlier * (1 + MONOTONIC_TOLERANCE):
                raise MeasureError(f"band {band}: delay rises with vd: {delays}")
        rails = entry["rail_delay_ps"]
        slow, fast = max(delays), min(delays)
        table[band] = {"delay_max_ps": slow, "delay_min_ps": fast, "ratio": slow / fast,
                       "fref_low_ghz": 1e3 / (2 * slow), "fref_high_ghz": 1e3 / (2 * fast),
                       "kdl_slow_ps_per_v": (delays[0] - delays[1]) / (levels[1] - levels[0]),
                       "kdl_fast_ps_per_v": (delays[-2] - delays[-1]) / (levels[-1] - levels[-2]),
                       "rail_slow_ps": rails["slow"], "rail_fast_ps": rails["fast"]}
    if sorted(table) != list(range(len(table))):
        raise MeasureError(f"bands must be 0 to n without gaps: {sorted(table)}")
    return table


def summary(table):
    """Lowest and highest reference that some band locks over the control range."""
    if not table:
        raise MeasureError("no bands")
    return (min(entry["fref_low_ghz"] for entry in table.values()),
            max(entry["fref_high_ghz"] for entry in table.values()))


def share(low_a, high_a, low_b, high_b):
    """Common part of two ranges as a share of the narrower one, in percent; negative for a gap."""
    narrower = min(high_a - low_a, high_b - low_b)
    if narrower <= 0:
        raise MeasureError(f"empty range in {low_a:.4g} to {high_a:.4g} and {low_b:.4g} to {high_b:.4g}")
    return 100 * (min(high_a, high_b) - max(low_a, low_b)) / narrower


def overlaps(table):
    """Reference overlap of each adjacent pair of bands."""
    return {(band, band + 1): share(table[band]["fref_low_ghz"], table[band]["fref_high_ghz"],
                                    table[band + 1]["fref_low_ghz"], table[band + 1]["fref_high_ghz"])
            for band in sorted(table)[:-1]}


def kept_ranges(table, window_ps):
    """References at which the longest delay of a band exceeds T/2 + w and its shortest is below T/2 - w."""
    if not math.isfinite(window_ps) or window_ps < 0:
        raise MeasureError(f"window must be a magnitude: {window_ps}")
    ranges = {}
    for band, entry in table.items():
        low = 1e3 / (2 * (entry["rail_slow_ps"] - window_ps)) if entry["rail_slow_ps"] > window_ps else math.inf
        high = 1e3 / (2 * (entry["rail_fast_ps"] + window_ps))
        ranges[band] = (low, high)
    return ranges


def kept_overlaps(ranges):
    return {(band, band + 1): share(*ranges[band], *ranges[band + 1]) for band in sorted(ranges)[:-1]}


def search_band(table, fref, window_ps):
    """Band the search keeps at fref: the first band late under force_slow, or the next slower one if that is
    early under force_fast; None where the search fails."""
    half = 1e12 / (2 * fref)
    for band in sorted(table):
        if table[band]["rail_slow_ps"] <= half + window_ps:
            continue
        if table[band]["rail_fast_ps"] >= half - window_ps:
            return None
        slower = band + 1
        if slower in table and table[slower]["rail_fast_ps"] < half - window_ps:
            return slower
        return band
    return None


def control_for(levels, delays, target_ps):
    """Control at which the line delay is target_ps, interpolating log delay between the levels around it."""
    for (vd_low, slow), (vd_high, fast) in zip(zip(levels, delays), zip(levels[1:], delays[1:])):
        if fast <= target_ps <= slow and slow > fast:
            fraction = math.log(slow / target_ps) / math.log(slow / fast)
            return vd_low + fraction * (vd_high - vd_low)
    raise MeasureError(f"no control level brackets {target_ps:.2f} ps in {delays}")


# window

def window_edges(setup, folder):
    """Window edges from the clocked blocks' phase window deck, with this bench's header and cells."""
    import clocked
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(setup.header)
    lines = WINDOW_DECK.read_text().splitlines()
    body = [".include header.spice"]
    body += [text for text in setup.netlist.splitlines() if Path(text.split()[-1]).stem not in line.HIERARCHY]
    body += [f".include {ROOT / 'analog' / (stem + '.sp')}" for stem in WINDOW_HIERARCHY]
    for text in lines[1:]:
        if not re.match(r"^\.include\s", text, re.I):
            body.append(text)
    (folder / "window.sp").write_text("\n".join([lines[0]] + body) + "\n")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        import corner as corners
        corners.spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    run = subprocess.run(["ngspice", "-b", "window.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = run.stdout + run.stderr
    (folder / "window.log").write_text(log)
    found, problems = clocked.check(log, run.returncode, ["window_early_ps", "window_late_ps"])
    if problems:
        raise MeasureError(f"window bench: {problems[0]}, see {folder / 'window.log'}")
    return found["window_early_ps"], found["window_late_ps"]


# command bench

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, name=value")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--run", help="run folder outside signoff")
    # two ngspice runs at a time, under signoff too, since its last rows and its faults leave cores idle
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    else:
        folder = Path(args.run or ROOT / "build" / "bands" / args.corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = None, folder / "cells.spice"
        netlist.write_text("".join((ROOT / "analog" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    problems = []
    try:
        setup = line.make_setup(header, netlist, args.corner, args.set, args.temp, args.vdd)
        data = line.characterise(setup, folder / "line", jobs=args.jobs)
        (folder / "line.json").write_text(json.dumps(data, indent=1) + "\n")
        table = band_table(data)
        early, late = window_edges(setup, folder / "window")
    except MeasureError as error:
        sys.exit(f"bands.py: {error}")

    for band, entry in table.items():
        print(f"band {band}: {entry['delay_min_ps']:.2f} to {entry['delay_max_ps']:.2f} ps "
              f"({entry['ratio']:.3f}:1), {entry['fref_low_ghz']:.4f} to {entry['fref_high_ghz']:.4f} GHz, "
              f"rails {entry['rail_slow_ps']:.2f} and {entry['rail_fast_ps']:.2f} ps", file=sys.stderr)
    low, high = summary(table)
    print(f"fref_low_ghz = {low:.4f}")
    print(f"fref_high_ghz = {high:.4f}")
    for (fast, slow), value in overlaps(table).items():
        print(f"overlap_pct = {value:.2f}")
    for band, entry in table.items():
        print(f"band_ratio = {entry['ratio']:.4f}")
        print(f"kdl_slow_ps_per_v = {entry['kdl_slow_ps_per_v']:.2f}")
        print(f"kdl_fast_ps_per_v = {entry['kdl_fast_ps_per_v']:.2f}")

    window = max(abs(early), abs(late))
    print(f"window_ps = {window:.3f}")
    ranges = kept_ranges(table, window)
    for band, (low, high) in ranges.items():
        print(f"band {band}: kept from {low:.4f} to {high:.4f} GHz", file=sys.stderr)
    try:
        for pair, value in kept_overlaps(ranges).items():
            print(f"kept_overlap_pct = {value:.2f}")
    except MeasureError as error:
        problems.append(f"kept ranges: {error}")

    # taps at a lock near 3.2 GHz, in the band that the search keeps, at the control that the table gives; the
    # settled line runs faster than the table by the offset printed, since the table takes each delay from the
    # first edge after an operating point
    kept = search_band(table, LOCK_FREF, window)
    if kept is None:
        problems.append(f"the search keeps no band at {LOCK_FREF / 1e9:g} GHz")
    else:
        entry = next(item for item in data["bands"] if item["band"] == kept)
        try:
            control = control_for(data["vd"], entry["delay_ps"], 1e12 / (2 * LOCK_FREF))
            taps = line.run_taps(setup, folder / "taps", kept, control, LOCK_FREF)
        except MeasureError as error:
            problems.append(f"taps: {error}")
        else:
            print(f"lock_band = {kept}")
            print(f"lock_vd = {control:.4f}")
            print(f"lock_line_ps = {taps['delay_ps']:.3f}")
            print(f"lock_offset_pct = {100 * (taps['delay_ps'] * 2 * LOCK_FREF * 1e-12 - 1):.3f}")
            print(f"receiver_ps = {taps['receiver_ps']:.3f}")
            for value in taps["steps_ps"]:
                print(f"tap_step_ps = {value:.3f}")
            print(f"tap_step_spread_ps = {max(taps['steps_ps']) - min(taps['steps_ps']):.3f}")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"line_cpu_seconds = {data['cpu_seconds']:.1f}")
    print(f"cpu_seconds = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")
    if problems:
        for problem in problems:
            print(f"bands.py: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
