#!/usr/bin/env python3
"""Runs the delay line bench (line.sp) for each band and measures delay, tap spacing, levels and power."""

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_waves  # noqa: E402
from measure.timing import differential_crossings  # noqa: E402

DECK = ROOT / "benches" / "block" / "line.sp"
VI_DECK = ROOT / "benches" / "block" / "line_vi.sp"
VI_FIELDS = ["vd", "tail", "ibias", "bias", "vbn", "vbp", "low", "high"]
VI_POINTS = 15
CELLS = ["delay_cell", "bias_vi", "delay_line"]
COLUMNS = (["clk_p", "clk_n"] + [f"tap{k}{side}" for k in range(9) for side in "pn"]
           + ["vcp", "vcn", "iline", "vbn", "vbp"])
TUNE_LEVELS = [-0.35, -0.3, -0.15, 0.0, 0.15, 0.3, 0.35]
BAND_STEP = 1.3
FAILURE_MARKS = ("no convergence", "singular matrix", "timestep too small", "simulation(s) aborted", "doanalyses")


# waveform measurement, on the project's reader and crossings

def read_wrdata(path, columns=COLUMNS):
    waves = read_waves(path, columns)
    if len(waves.time) < 3:
        raise MeasureError(f"{path}: {len(waves.time)} time points")
    return list(waves.time), {name: list(waves[name]) for name in columns}


def crossings(time, positive, negative, rising=True):
    return list(differential_crossings(time, positive, negative, "rise" if rising else "fall"))


def first_after(times, start, stop=math.inf):
    for value in times:
        if start < value < stop:
            return value
    raise MeasureError(f"no crossing between {start:.4e} and {stop:.4e}")


def edge_chain(time, traces, start, stop):
    """Rising clock edge in [start, stop) and the rising edge of every tap that follows it in turn."""
    clock = [value for value in crossings(time, traces["clk_p"], traces["clk_n"]) if start <= value < stop]
    if not clock:
        raise MeasureError(f"no rising clock edge between {start:.4e} and {stop:.4e}")
    chain = [clock[0]]
    for tap in range(9):
        edges = crossings(time, traces[f"tap{tap}p"], traces[f"tap{tap}n"])
        chain.append(first_after(edges, chain[-1]))
    return chain


def window_stats(time, values, start, stop):
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start:.4e} and {stop:.4e}")
    return min(inside), max(inside)


def window_mean(time, values, start, stop):
    area = 0.0
    for index in range(len(time) - 1):
        left, right = max(time[index], start), min(time[index + 1], stop)
        if right > left:
            area += 0.5 * (values[index] + values[index + 1]) * (right - left)
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} outside the run")
    return area / (stop - start)


# bench runs

def clock_period(band, factor):
    return 375e-12 * BAND_STEP ** band * factor


def hold_cycles(period):
    return max(3, math.ceil(0.7e-9 / period) + 2)


def stimulus(band, levels, period):
    cycles = hold_cycles(period)
    hold = cycles * period
    bits = " ".join(f"band{bit}={1 if bit <= band else 0}" for bit in range(1, 6))
    points_p, points_n = [], []
    for index, level in enumerate(levels):
        start = index * hold + (period if index else 0.0)
        ramp = start + 50e-12 if index else 0.0
        if index:
            points_p.append(f"{start:.6e} {{vdd/2+({levels[index - 1] / 2:.6f})}}")
            points_n.append(f"{start:.6e} {{vdd/2-({levels[index - 1] / 2:.6f})}}")
        points_p.append(f"{ramp:.6e} {{vdd/2+({level / 2:.6f})}}")
        points_n.append(f"{ramp:.6e} {{vdd/2-({level / 2:.6f})}}")
    stop = period + len(levels) * hold
    text = [f".param tclk={period:.6e} {bits}",
            "vcp vcp 0 pwl(" + " ".join(points_p) + ")",
            "vcn vcn 0 pwl(" + " ".join(points_n) + ")",
            f".tran 1p {stop:.6e}"]
    return "\n".join(text) + "\n", hold


def header_text(args):
    if args.header:
        text = Path(args.header).read_text()
    else:
        import corner
        text = corner.header(args.corner, args.set)
    lines = []
    for line in text.splitlines():
        if args.temp is not None and line.startswith(".temp"):
            line = f".temp {args.temp}"
        if args.vdd is not None and line.startswith(".param vdd="):
            line = f".param vdd={args.vdd}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def netlist_text(args):
    if args.netlist:
        return f".include {Path(args.netlist).resolve()}\n"
    return "".join(f".include {ROOT / 'analog' / (cell + '.sp')}\n" for cell in CELLS)


def simulate(args, folder, deck, done):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(args))
    (folder / "netlist.spice").write_text(netlist_text(args))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode or done not in run.stdout:
        raise MeasureError(f"ngspice did not finish, see {folder / 'ngspice.log'}")
    failed = [line for line in (run.stdout + run.stderr).splitlines()
              if any(mark in line.lower() for mark in FAILURE_MARKS)]
    if failed:
        raise MeasureError(f"ngspice reported {failed[0].strip()!r}, see {folder / 'ngspice.log'}")
    return run.stdout


def parse_vi(text):
    points = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()[1:]
        if fields[0::2] != VI_FIELDS:
            raise MeasureError(f"unparsed line: {line}")
        try:
            points.append({name: float(value) for name, value in zip(fields[0::2], fields[1::2])})
        except ValueError:
            raise MeasureError(f"unparsed line: {line}") from None
    if len(points) != VI_POINTS:
        raise MeasureError(f"{len(points)} control points, expected {VI_POINTS}")
    return points


def run_band(args, folder, band, levels, period):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, hold = stimulus(band, levels, period)
    (folder / "stimulus.spice").write_text(text)
    simulate(args, folder, DECK, "line bench done")
    time, traces = read_wrdata(folder / "line.out")
    if time[-1] < period + len(levels) * hold - 2e-12:
        raise MeasureError(f"band {band}: run stopped at {time[-1]:.4e}")
    supply = float(next(line for line in header_text(args).splitlines()
                        if line.startswith(".param vdd=")).split("=")[1])
    results = []
    for index, level in enumerate(levels):
        start = period + index * hold
        cycles = round(hold / period)
        edge_start = start + (cycles - 2) * period
        chain = edge_chain(time, traces, edge_start, edge_start + period)
        low, high = window_stats(time, traces["tap4p"], edge_start, edge_start + period)
        current = window_mean(time, traces["iline"], edge_start, edge_start + period)
        results.append({"band": band, "vd": level, "period_ps": period * 1e12,
                        "delay_ps": (chain[9] - chain[1]) * 1e12,
                        "steps_ps": [(later - earlier) * 1e12 for earlier, later in zip(chain, chain[1:])],
                        "low_v": low, "high_v": high, "power_mw": current * supply * 1e3,
                        "vbn_v": window_mean(time, traces["vbn"], edge_start, edge_start + period),
                        "vbp_v": window_mean(time, traces["vbp"], edge_start, edge_start + period)})
    return results


def run_all(args, jobs):
    folder = Path(args.run or tempfile.mkdtemp(prefix="line_"))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_band, args, folder / f"{name}", band, levels, period)
                   for name, band, levels, period in jobs]
        return [row for future in futures for row in future.result()]


# figures

def band_table(rows):
    table = {}
    for band in sorted({row["band"] for row in rows}):
        points = sorted((row["vd"], row["delay_ps"]) for row in rows if row["band"] == band)
        if len(points) < 2:
            raise MeasureError(f"band {band}: fewer than two control levels")
        delays = [delay for _, delay in points]
        if any(later >= earlier for earlier, later in zip(delays, delays[1:])):
            raise MeasureError(f"band {band}: delay does not fall with vd: {delays}")
        slow, fast = delays[0], delays[-1]
        table[band] = {"delay_max_ps": slow, "delay_min_ps": fast, "range": slow / fast,
                       "fref_low_ghz": 1e3 / (2 * slow), "fref_high_ghz": 1e3 / (2 * fast),
                       "kdl_slow_ps_per_v": (points[1][1] - points[0][1]) / (points[1][0] - points[0][0]),
                       "kdl_fast_ps_per_v": (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])}
    return table


def overlaps(table):
    shares = {}
    for band in sorted(table)[:-1]:
        fast, slow = table[band], table[band + 1]
        common = min(fast["fref_high_ghz"], slow["fref_high_ghz"]) - max(fast["fref_low_ghz"], slow["fref_low_ghz"])
        narrower = min(fast["fref_high_ghz"] - fast["fref_low_ghz"], slow["fref_high_ghz"] - slow["fref_low_ghz"])
        shares[f"{band}-{band + 1}"] = 100 * common / narrower
    return shares


def summary(table):
    shares = overlaps(table)
    if not shares:
        raise MeasureError("fewer than two bands")
    return {"fref_low_ghz": min(entry["fref_low_ghz"] for entry in table.values()),
            "fref_high_ghz": max(entry["fref_high_ghz"] for entry in table.values()),
            "overlap_pct": min(shares.values())}


def control_for(rows, band, target_ps):
    points = sorted((row["vd"], row["delay_ps"]) for row in rows if row["band"] == band)
    for (vd_low, slow), (vd_high, fast) in zip(points, points[1:]):
        if fast <= target_ps <= slow:
            return vd_low + (slow - target_ps) / (slow - fast) * (vd_high - vd_low)
    raise MeasureError(f"band {band} does not reach {target_ps} ps")


def plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band in sorted({row["band"] for row in rows}):
        points = sorted((row["vd"], row["delay_ps"]) for row in rows if row["band"] == band)
        axis.plot([vd for vd, _ in points], [delay for _, delay in points], marker="o", markersize=3,
                  label=f"band {band}")
    for delay, label in ((156.25, "3.2 GHz"), (312.5, "1.6 GHz")):
        axis.axhline(delay, color="grey", linewidth=0.6, linestyle="--")
        axis.text(-0.36, delay, label, fontsize=7, va="bottom", ha="left")
    axis.set_xlabel("vd = vcp - vcn (V)")
    axis.set_ylabel("line delay tap0 to tap8 (ps)")
    axis.set_yscale("log")
    axis.set_yticks([80, 100, 150, 200, 300, 400, 600])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


# self-test

def self_test():
    failures, count = [], [0]

    def check(name, condition):
        count[0] += 1
        if not condition:
            failures.append(name)

    step = 1e-12
    time = [index * step for index in range(2001)]
    period, delay = 400e-12, 37e-12

    def square(shift):
        return [1.0 if ((moment - shift) % period) < period / 2 else -1.0 for moment in time]

    zero = [0.0] * len(time)
    early, late = square(0.0), square(delay)
    rising_early = crossings(time, early, zero)
    rising_late = crossings(time, late, zero)
    check("rising edges of a known square", len(rising_early) == 5 and abs(rising_early[0] - 400e-12) < 2e-12)
    check("known delay", abs(first_after(rising_late, rising_early[0]) - rising_early[0] - delay) < 2e-12)
    falling = crossings(time, early, zero, rising=False)
    check("falling edge is not a rising edge", abs(falling[0] - 200e-12) < 2e-12)
    swapped = crossings(time, zero, early)
    check("swapped sides give the other edge", abs(swapped[0] - 200e-12) < 2e-12)
    check("mean of a known level", abs(window_mean(time, [0.5] * len(time), 0, 1e-9) - 0.5) < 1e-9)
    low, high = window_stats(time, early, 0, 1e-9)
    check("levels of a known square", (low, high) == (-1.0, 1.0))

    rows = [{"band": 0, "vd": -0.35, "delay_ps": 200.0}, {"band": 0, "vd": 0.35, "delay_ps": 100.0},
            {"band": 1, "vd": -0.35, "delay_ps": 300.0}, {"band": 1, "vd": 0.35, "delay_ps": 150.0}]
    table = band_table(rows)
    check("frequency of a known band", abs(table[0]["fref_low_ghz"] - 2.5) < 1e-9
          and abs(table[0]["fref_high_ghz"] - 5.0) < 1e-9)
    check("delay gain sign", table[0]["kdl_slow_ps_per_v"] < 0)
    check("overlap of known bands", abs(overlaps(table)["0-1"] - 100 * (10 / 3 - 2.5) / (10 / 3 - 5 / 3)) < 1e-6)
    reordered = band_table(list(reversed(rows)))
    check("order of rows does not matter", reordered == table)
    check("control at a known delay", abs(control_for(rows, 0, 150.0)) < 1e-9)
    three = rows + [{"band": 2, "vd": -0.35, "delay_ps": 500.0}, {"band": 2, "vd": 0.35, "delay_ps": 280.0}]
    forward, backward = summary(band_table(three)), summary(band_table(list(reversed(three))))
    check("worst overlap picked in both orders", forward == backward
          and abs(forward["overlap_pct"] - 100 * (1e3 / 560 - 1e3 / 600) / (1e3 / 560 - 1e3 / 1000)) < 1e-6)
    check("widest frequency range picked", abs(forward["fref_low_ghz"] - 1.0) < 1e-9
          and abs(forward["fref_high_ghz"] - 5.0) < 1e-9)

    def raises(function, *arguments):
        try:
            function(*arguments)
        except MeasureError:
            return True
        return False

    check("rising delay with vd fails", raises(band_table, [{"band": 0, "vd": -0.35, "delay_ps": 100.0},
                                                            {"band": 0, "vd": 0.35, "delay_ps": 200.0}]))
    check("no edge in window fails", raises(first_after, rising_late, 2e-9))
    with tempfile.TemporaryDirectory() as folder:
        missing = Path(folder) / "line.out"
        check("missing waveform fails", raises(read_wrdata, missing))
        missing.write_text("0 1 0 2\n1e-12 nan-ish 1e-12 3\n")
        check("garbled waveform fails", raises(read_wrdata, missing, ["a", "b"]))
        missing.write_text("0 1 0 2 0 3\n")
        check("short line fails", raises(read_wrdata, missing, ["a", "b"]))
    good = "\n".join(f"point vd {index / 10:.2f} tail 1e-4 ibias 1e-4 bias 2e-4 vbn 0.4 vbp 0.35 low 0.4 high 0.7"
                      for index in range(VI_POINTS))
    check("known vi table", len(parse_vi(good)) == VI_POINTS and parse_vi(good)[3]["vd"] == 0.3)
    check("short vi table fails", raises(parse_vi, good.rsplit("\n", 1)[0]))
    check("garbled vi line fails", raises(parse_vi, good.replace("tail 1e-4", "tail x", 1)))
    check("renamed vi field fails", raises(parse_vi, good.replace("ibias", "icp", 1)))

    for name in failures:
        print(f"self-test failed: {name}")
    print(f"self-test: {count[0] - len(failures)} of {count[0]} passed")
    return not failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["tune", "point", "taps", "vi", "plot", "self-test"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, name=value")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--bands", default="0,1,2,3,4,5")
    parser.add_argument("--vd", type=float, default=0.0, help="control for point mode")
    parser.add_argument("--levels", help="controls for tune mode, comma separated")
    parser.add_argument("--target-ps", type=float, default=156.25, help="line delay for taps mode")
    parser.add_argument("--band", type=int, help="band for taps mode")
    parser.add_argument("--tuning", help="rows of an earlier tune run for taps mode")
    parser.add_argument("--slowdown", type=float, default=1.0, help="period scale for slow corners")
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--json", help="write the rows here")
    parser.add_argument("--plot", help="write the tuning plot here")
    args = parser.parse_args()

    if args.mode == "self-test":
        sys.exit(0 if self_test() else 1)

    bands = [int(band) for band in args.bands.split(",")]
    try:
        if args.mode == "plot":
            if not args.tuning or not args.plot:
                raise MeasureError("plot needs --tuning and --plot")
            plot(json.loads(Path(args.tuning).read_text()), args.plot, f"line.sp, {args.corner}, schematic")
            return
        if args.mode == "vi":
            folder = Path(args.run or tempfile.mkdtemp(prefix="line_vi_"))
            points = parse_vi(simulate(args, folder, VI_DECK, "line vi bench done"))
            for point in points:
                print(f"vd {point['vd']:+.3f} tail_ua {point['tail'] * 1e6:.2f} ibias_ua {point['ibias'] * 1e6:.2f} "
                      f"bias_vi_ua {point['bias'] * 1e6:.1f} "
                      f"vbn {point['vbn']:.4f} vbp {point['vbp']:.4f} low_v {point['low']:.4f} "
                      f"high_v {point['high']:.4f}")
            tails = [point["tail"] for point in points]
            if any(later <= earlier for earlier, later in zip(tails, tails[1:])):
                print("tail current not monotonic in vd")
                sys.exit(1)
            print(f"tail_range {tails[-1] / tails[0]:.3f}")
            if args.json:
                Path(args.json).write_text(json.dumps(points, indent=1))
            return
        if args.mode == "tune":
            levels = [float(level) for level in args.levels.split(",")] if args.levels else TUNE_LEVELS
            rows = run_all(args, [(f"band{band}", band, levels, clock_period(band, args.slowdown))
                                  for band in bands])
        elif args.mode == "point":
            rows = run_all(args, [(f"band{band}", band, [args.vd], clock_period(band, args.slowdown))
                                  for band in bands])
        else:
            if args.tuning:
                tune = json.loads(Path(args.tuning).read_text())
            else:
                tune = run_all(args, [(f"band{args.band}", args.band, TUNE_LEVELS,
                                       clock_period(args.band, args.slowdown))])
            control = control_for(tune, args.band, args.target_ps)
            points = sorted((row["vd"], row["delay_ps"]) for row in tune if row["band"] == args.band)
            for attempt in range(3):
                rows = run_all(args, [(f"taps{args.band}_{attempt}", args.band, [control],
                                       2 * args.target_ps * 1e-12)])
                error = rows[0]["delay_ps"] - args.target_ps
                if abs(error) < 0.5:
                    break

                # step on the slope of the tuning segment that holds the control
                segment = next((pair for pair in zip(points, points[1:]) if pair[0][0] <= control <= pair[1][0]), None)
                if segment is None:
                    raise MeasureError(f"band {args.band}: control {control:.4f} V outside the tuning run")
                (vd_low, slow), (vd_high, fast) = segment
                control -= error * (vd_high - vd_low) / (fast - slow)
            else:
                raise MeasureError(f"band {args.band}: delay {rows[0]['delay_ps']:.2f} ps after three steps")
        for row in rows:
            steps = " ".join(f"{value:.2f}" for value in row["steps_ps"])
            print(f"band {row['band']} vd {row['vd']:+.4f} delay_ps {row['delay_ps']:.2f} "
                  f"low_v {row['low_v']:.4f} high_v {row['high_v']:.4f} power_mw {row['power_mw']:.3f} "
                  f"vbn {row['vbn_v']:.4f} vbp {row['vbp_v']:.4f} period_ps {row['period_ps']:.1f} steps_ps {steps}")
        if args.mode == "tune":
            table = band_table(rows)
            for band, entry in table.items():
                print(f"band {band} delay_ps {entry['delay_min_ps']:.1f} to {entry['delay_max_ps']:.1f} "
                      f"range {entry['range']:.3f} fref_ghz {entry['fref_low_ghz']:.3f} to {entry['fref_high_ghz']:.3f} "
                      f"kdl_ps_per_v slow {entry['kdl_slow_ps_per_v']:.1f} fast {entry['kdl_fast_ps_per_v']:.1f}")
            for pair, share in overlaps(table).items():
                print(f"overlap {pair} {share:.1f} %")
            if len(table) > 1:
                for name, value in summary(table).items():
                    print(f"{name} {value:.3f}")
            if args.plot:
                plot(rows, args.plot, f"line.sp, {args.corner}, schematic")
        if args.json:
            Path(args.json).write_text(json.dumps(rows, indent=1))
    except MeasureError as error:
        sys.exit(f"line.py: {error}")


if __name__ == "__main__":
    main()
