#!/usr/bin/env python3
"""Block benches of the phase detectors and the charge pump at one corner.

Under signoff the model header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run folder
from $SIGNOFF_DIR. Outside it they come from tools/corner.py and analog/. `pump.py selftest` tests the measurement
code.
"""

import argparse
import math
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "tools"))

OFFSETS_PS = [-10, -5, 0, 5, 10]
STRAIGHT_PS = [-5, 0, 5]
END_PS = [-2, 2]
END_VD = [-0.3, 0.3]
BANDS = range(6)
TRIMS = range(16)
IBIAS_UA = [40, 60, 100]
PERIODS = 20
DUTY = 0.7
SEEDS = ["alder", "birch", "cedar"]
SUM_DROPS = [0.26, 0.28, 0.24, 0.30]


class BenchError(Exception):
    pass


def results(log, names):
    """Values of the deck's 'result NAME VALUE' and 'NAME = VALUE' lines; every name asked for must be a number."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*result\s+(\S+)\s*(.*)$", line) or re.match(r"\s*(\w+)\s+=\s+(\S+)", line)
        if match:
            found.setdefault(match[1], match[2].strip())
    values = {}
    for name in names:
        text = found.get(name, "")
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"no value for {name} (read {text!r})") from None
    return values


def zero_crossing(offsets, rates):
    """Least-squares line through (offset, rate): slope and the offset at which the rate is zero."""
    if len(offsets) != len(rates) or len(set(offsets)) < 2:
        raise BenchError("a line needs two or more distinct offsets")
    count = len(offsets)
    mean_x, mean_y = sum(offsets) / count, sum(rates) / count
    sxx = sum((x - mean_x) ** 2 for x in offsets)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(offsets, rates)) / sxx
    # a longer line must raise vd; the other sign is a wiring or sense fault, never a figure
    if slope <= 0:
        raise BenchError(f"rate falls with the offset (slope {slope:.4g}): detector or pump sense reversed")
    return slope, mean_x - mean_y / slope


def worst(values):
    """Index of the value of largest magnitude."""
    if not values:
        raise BenchError("no values to take the worst of")
    return max(range(len(values)), key=lambda index: abs(values[index]))


class Bench:
    def __init__(self, corner, folder, jobs):
        self.folder = folder
        self.jobs = jobs
        if "SIGNOFF_DIR" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.cells = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            import corner as corners
            folder.mkdir(parents=True, exist_ok=True)
            self.header = folder / "header.spice"
            self.header.write_text(corners.header(corner))
            corners.spiceinit(folder)
            os.environ["SPICE_USERINIT_DIR"] = str(folder)
            self.cells = folder / "cells.spice"
            self.cells.write_text("".join((ROOT / "analog" / f"{leaf}.sp").read_text() + "\n"
                                          for leaf in ("xor_detector", "charge_pump")))
        self.count = 0

    def deck(self, name, params, straight=False, seed=None):
        text = (HERE / f"{name}.sp").read_text()
        text = text.replace(".include header.spice", f".include {self.header}")
        text = text.replace(".include ../../analog/xor_detector.sp\n", "")
        text = text.replace(".include ../../analog/charge_pump.sp", f".include {self.cells}")
        if seed is not None:
            # detectors a and b and the pump each get their own draw; the dummy detector keeps none
            cells = self.cells.read_text()
            extra = [mismatched(cells, "xor_detector", f"{seed}/a", "_a"),
                     mismatched(cells, "xor_detector", f"{seed}/b", "_b"),
                     mismatched(cells, "charge_pump", seed, "_m")]
            text = text.replace(f".include {self.cells}", f".include {self.cells}\n" + "\n".join(extra))
            for instance, cell in (("xda", "xor_detector_a"), ("xdb", "xor_detector_b"), ("xcp", "charge_pump_m")):
                text, hits = re.subn(rf"^({instance} .*) (xor_detector|charge_pump)$", rf"\g<1> {cell}", text,
                                     flags=re.M)
                if hits != 1:
                    raise BenchError(f"{name}.sp has no instance {instance}")
        for key, value in params.items():
            text, hits = re.subn(rf"(\.param[^\n]*\s){key}=\S+", rf"\g<1>{key}={value}", text)
            if hits != 1:
                raise BenchError(f"{name}.sp has no parameter {key}")
        if straight:
            text, hits = re.subn(r"^xdb .*$", "xdb tap4p tap4n tap8p tap8n xbp xbn vxor 0 xor_detector", text,
                                 flags=re.M)
            if hits != 1:
                raise BenchError(f"{name}.sp has no detector b")
        return text

    def run(self, name, params, names, straight=False, seed=None):
        # the preset operating point is found or not depending on the summing-node guess, so a few are tried
        presets = SUM_DROPS if "sumdrop=" in (HERE / f"{name}.sp").read_text() else [None]
        for drop in presets:
            self.count += 1
            stem = f"{name}_{self.count:03d}"
            deck = self.deck(name, {**params, **({"sumdrop": drop} if drop else {})}, straight, seed)
            (self.folder / f"{stem}.sp").write_text(deck)
            run = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=self.folder, capture_output=True, text=True)
            log = run.stdout + run.stderr
            (self.folder / f"{stem}.log").write_text(log)
            if "operating point could not be simulated" not in log:
                break
        # a measure that finds no crossing is reported by the missing result, if that result is asked for
        bad = [line for line in log.splitlines()
               if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|no convergence", line)
               and not re.match(r"\s*Error: (measure |RHS \"|&\w+: no such variable)", line)]
        if run.returncode or bad:
            raise BenchError(f"{stem}: ngspice failed: {bad[:2] or run.returncode}")
        values = results(log, names)
        if "end_periods" in values and values["end_periods"] < PERIODS - 1e-6:
            raise BenchError(f"{stem}: the run stopped at {values['end_periods']:.2f} periods")
        return values

    def many(self, calls):
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(lambda call: self.run(*call), calls))


MAIN = ["rate_v_per_ns", "vd_start_v", "vd_end_v", "sum_p_v", "sum_n_v", "vcp_v", "vcn_v", "pump_uw",
        "xor_each_uw", "tap_high_v", "tap_low_v", "tap_edge_ps", "end_periods"]


def mismatched(text, subckt, seed, suffix):
    """One subcircuit of text, renamed with suffix, with a threshold offset on every kit transistor.

    The offset is drawn from a normal distribution of 10 mV / sqrt(nfin) seeded by the seed name and the
    subcircuit, so a seed gives the same devices on every run and every host."""
    match = re.search(rf"^\.subckt {subckt}\b.*?^\.ends[^\n]*$", text, flags=re.M | re.S)
    if not match:
        raise BenchError(f"no subcircuit {subckt} in the cells")
    draw = random.Random(f"{seed}/{subckt}")
    lines = []
    for line in match[0].splitlines():
        if line.startswith("N"):
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins or "delvtrand" in line:
                raise BenchError(f"cannot place a threshold offset on: {line}")
            body, _, comment = line.partition("$")
            offset = draw.gauss(0.0, 0.010 / math.sqrt(int(fins[1])))
            line = f"{body.rstrip()} delvtrand={offset:.4e}" + (f" ${comment}" if comment else "")
        lines.append(line)
    block = "\n".join(lines)
    return re.sub(rf"^(\.subckt|\.ends) {subckt}\b", rf"\g<1> {subckt}{suffix}", block, flags=re.M)


def bit_params(band, trim):
    params = {f"b{n}": int(band >= n) for n in range(1, 6)}
    params.update({f"t{n}": (trim >> n) & 1 for n in range(4)})
    return params


def offsets(bench, lines):
    calls = [("pump", {"off": f"{off}p"}, MAIN) for off in OFFSETS_PS]
    calls += [("pump", {"off": f"{off}p"}, MAIN, True) for off in STRAIGHT_PS]
    runs = bench.many(calls)
    cross, straight = runs[:len(OFFSETS_PS)], runs[len(OFFSETS_PS):]
    lines.append("| offset ps | d(vd)/dt mV/ns | straight wiring mV/ns |")
    lines.append("|---|---|---|")
    for off, run in zip(OFFSETS_PS, cross):
        other = next((r for o, r in zip(STRAIGHT_PS, straight) if o == off), None)
        lines.append(f"| {off:+d} | {run['rate_v_per_ns'] * 1e3:+.2f} | "
                     + (f"{other['rate_v_per_ns'] * 1e3:+.2f} |" if other else "- |"))
    slope, zero = zero_crossing(OFFSETS_PS, [run["rate_v_per_ns"] for run in cross])
    slope_s, zero_s = zero_crossing(STRAIGHT_PS, [run["rate_v_per_ns"] for run in straight])
    nominal = cross[OFFSETS_PS.index(0)]
    figures = {"gain_mv_per_ns_per_ps": slope * 1e3, "zero_offset_ps": zero, "zero_offset_straight_ps": zero_s,
               "gain_straight_mv_per_ns_per_ps": slope_s * 1e3, "power_uw": nominal["pump_uw"],
               "detector_each_uw": nominal["xor_each_uw"], "tap_low_v": nominal["tap_low_v"],
               "tap_high_v": nominal["tap_high_v"], "tap_edge_ps": nominal["tap_edge_ps"],
               "sum_node_v": nominal["sum_p_v"]}
    return figures


def ends(bench, lines):
    calls = [("pump", {"off": f"{off}p", "vd0": vd}, MAIN) for vd in END_VD for off in END_PS]
    runs = bench.many(calls)
    figures = {}
    lines.append("| preset vd V | vcp V | vcn V | sum_p V | sum_n V | sum_p - sum_n mV | zero offset ps |")
    lines.append("|---|---|---|---|---|---|---|")
    for index, vd in enumerate(END_VD):
        pair = runs[2 * index:2 * index + 2]
        _, zero = zero_crossing(END_PS, [run["rate_v_per_ns"] for run in pair])
        mean = {key: sum(run[key] for run in pair) / 2 for key in ("vcp_v", "vcn_v", "sum_p_v", "sum_n_v")}
        apart = (mean["sum_p_v"] - mean["sum_n_v"]) * 1e3
        lines.append(f"| {vd:+.2f} | {mean['vcp_v']:.3f} | {mean['vcn_v']:.3f} | {mean['sum_p_v']:.4f} | "
                     f"{mean['sum_n_v']:.4f} | {apart:+.2f} | {zero:+.2f} |")
        side = "low" if vd < 0 else "high"
        figures[f"zero_offset_{side}_end_ps"] = zero
        figures[f"sum_apart_{side}_end_mv"] = apart
    return figures


RAMP = ["vd_early", "vd_late", "cf_ff"]


def ramp(bench, params):
    """d(vd)/dt in V/ns between the one-period means at tfirst and at the end of the run."""
    run = bench.run("pump_icp", params, RAMP)
    span = float(params["tstop"].rstrip("n")) - float(params["tfirst"].rstrip("n")) - 0.3125
    return {**run, "rate": (run["vd_late"] - run["vd_early"]) / span}


def force(bench, lines):
    calls = [{"ff": 1, "fs": 0, "vd0": -0.45, "tfirst": "0.5n", "tstop": "1.3n"},
             {"ff": 0, "fs": 1, "vd0": 0.45, "tfirst": "0.5n", "tstop": "1.3n"},
             {"ff": 1, "fs": 1, "vd0": 0.0, "tfirst": "0.5n", "tstop": "2.5n"},
             {"ff": 1, "fs": 0, "vd0": 0.0, "tfirst": "0.5n", "tstop": "2.5n"},
             {"ff": 0, "fs": 1, "vd0": 0.0, "tfirst": "0.5n", "tstop": "2.5n"}]
    with ThreadPoolExecutor(bench.jobs) as pool:
        fast, slow, hold, top, bottom = pool.map(lambda params: ramp(bench, params), calls)
    lines.append("| mode | d(vd)/dt V/ns |")
    lines.append("|---|---|")
    lines.append(f"| force_fast | {fast['rate']:+.3f} |")
    lines.append(f"| force_slow | {slow['rate']:+.3f} |")
    lines.append(f"| both (hold) | {hold['rate']:+.6f} |")
    lines.append("")
    lines.append(f"Forced for 2.5 ns, vd reaches {top['vd_late']:+.3f} V (force_fast) and {bottom['vd_late']:+.3f} V "
                 "(force_slow).")
    return {"force_fast_v_per_ns": fast["rate"], "force_slow_v_per_ns": slow["rate"],
            "hold_drift_mv_per_ns": hold["rate"] * 1e3, "vd_max_v": top["vd_late"], "vd_min_v": bottom["vd_late"],
            "cf_ff": fast["cf_ff"] * 1e15}


def currents(bench, lines):
    settings = [(band, 8, 60) for band in BANDS] + [(0, trim, 60) for trim in TRIMS if trim != 8]
    settings += [(0, 8, ib) for ib in IBIAS_UA if ib != 60]

    def measure(setting):
        band, trim, ib = setting
        # the ramp covers about 0.3 V from vd = -0.3 V
        expected = 0.3 * 4 * (DUTY - 0.5) * 1.35 ** -band * (8 + trim) / 16 * ib / 60
        tstop = round(1.0 + 0.3125 + max(0.625, 0.3 / expected), 2)
        return ramp(bench, {"ff": 0, "fs": 0, "duty": DUTY, "vd0": -0.3, "ib": f"{ib}u", "tfirst": "1n",
                            "tstop": f"{tstop}n", **bit_params(band, trim)})

    with ThreadPoolExecutor(bench.jobs) as pool:
        table = dict(zip(settings, pool.map(measure, settings)))
    # both pairs true for DUTY of the period: d(vd)/dt = 2 (2 DUTY - 1) Icp / C
    scale = 1 / (4 * (DUTY - 0.5))
    nominal = table[(0, 8, 60)]["rate"] * scale
    cf = table[(0, 8, 60)]["cf_ff"]
    lines.append(f"Both steering pairs are driven true for {DUTY:.0%} of a 3.2 GHz period. Icp/C is the ramp over "
                 f"{4 * (DUTY - 0.5):.1f}, and Icp takes C as cfp of the pump.")
    lines.append("")
    lines.append("| band | trim | ibias uA | Icp/C V/ns | Icp uA | ratio to band 0, trim 8, 60 uA |")
    lines.append("|---|---|---|---|---|---|")
    for (band, trim, ib), run in sorted(table.items(), key=lambda item: (item[0][2] != 60, item[0])):
        rate = run["rate"] * scale
        lines.append(f"| {band} | {trim} | {ib} | {rate:.4f} | {rate * 1e9 * cf * 1e6:.2f} | {rate / nominal:.3f} |")
    return {"icp_over_c_v_per_ns": nominal, "icp_ua": nominal * 1e9 * cf * 1e6,
            "band5_ratio": table[(5, 8, 60)]["rate"] * scale / nominal,
            "trim0_ratio": table[(0, 0, 60)]["rate"] * scale / nominal,
            "trim15_ratio": table[(0, 15, 60)]["rate"] * scale / nominal}


def capacitance(bench, lines):
    names = ["a_crossing_ff", "b_crossing_ff", "a_b_low_ff", "b_a_low_ff"]
    run = bench.run("pump_cin", {}, names)
    lines.append("| port | inputs at the crossing fF | other input low fF |")
    lines.append("|---|---|---|")
    lines.append(f"| a (ap) | {run['a_crossing_ff']:.3f} | {run['a_b_low_ff']:.3f} |")
    lines.append(f"| b (bp) | {run['b_crossing_ff']:.3f} | {run['b_a_low_ff']:.3f} |")
    return {"cin_a_ff": run["a_crossing_ff"], "cin_b_ff": run["b_crossing_ff"]}


def mismatch(bench, lines):
    calls = [("pump", {"off": f"{off}p"}, MAIN, False, seed) for seed in SEEDS for off in END_PS]
    runs = bench.many(calls)
    lines.append(f"Threshold offsets of 10 mV / sqrt(nfin) on every transistor of detectors a and b and the pump, "
                 f"from named seeds.")
    lines.append("")
    lines.append("| seed | zero offset ps |")
    lines.append("|---|---|")
    zeros = []
    for index, seed in enumerate(SEEDS):
        _, zero = zero_crossing(END_PS, [run["rate_v_per_ns"] for run in runs[2 * index:2 * index + 2]])
        zeros.append(zero)
        lines.append(f"| {seed} | {zero:+.2f} |")
    pick = worst(zeros)
    lines.append("")
    lines.append(f"Worst seed {SEEDS[pick]}, {zeros[pick]:+.2f} ps.")
    return {"mismatch_worst_ps": abs(zeros[pick])}


SECTIONS = {"offset": ("Gain and zero at 3.2 GHz", offsets),
            "ends": ("Held outputs at the ends of the control range", ends),
            "force": ("Force modes", force),
            "icp": ("Pump current", currents),
            "cin": ("Detector input capacitance", capacitance),
            "mismatch": ("Zero offset with mismatch", mismatch)}


def selftest():
    slope, zero = zero_crossing([-10, -5, 0, 5, 10], [6.4e-3 * (x - 1.5) for x in (-10, -5, 0, 5, 10)])
    assert abs(slope - 6.4e-3) < 1e-9 and abs(zero - 1.5) < 1e-9
    slope, zero = zero_crossing([10, -10, 5, 0, -5], [6.4e-3 * (x - 1.5) for x in (10, -10, 5, 0, -5)])
    assert abs(slope - 6.4e-3) < 1e-9 and abs(zero - 1.5) < 1e-9
    _, zero = zero_crossing([-2, 2], [-3.2e-3, 9.6e-3])
    assert abs(zero + 1.0) < 1e-9
    for bad in (([-5, 5], [1e-3, -1e-3]), ([0, 0], [1e-3, 2e-3]), ([1], [1e-3]), ([-5, 5], [1e-3])):
        try:
            zero_crossing(*bad)
        except BenchError:
            continue
        raise AssertionError(f"zero_crossing took {bad}")
    assert worst([0.4, -1.2, 0.9]) == 1 and worst([0.9, -1.2, 0.4]) == 1
    assert worst([1.3, -1.2]) == 0 and worst([-1.2, 1.3]) == 1
    try:
        worst([])
    except BenchError:
        pass
    else:
        raise AssertionError("worst of nothing")
    log = "result rate_v_per_ns -1.5E-03\nresult end_periods 20\nvd_early            =  -2.5e-01 from= 1e-09 to= 2e-09\n"
    assert results(log, ["rate_v_per_ns", "end_periods", "vd_early"]) == {
        "rate_v_per_ns": -1.5e-3, "end_periods": 20.0, "vd_early": -0.25}
    for garbled in ("result rate_v_per_ns \n", "result rate_v_per_ns nan-ish\n", "rate_v_per_ns = failed\n", ""):
        try:
            results(garbled, ["rate_v_per_ns"])
        except BenchError:
            continue
        raise AssertionError(f"results took {garbled!r}")
    cells = ".subckt charge_pump a b vdd vss\nNa a b vss vss nmos_lvt nfin=4 l=21n $ note\nrx a b 1k\n.ends charge_pump\n"
    first, again = mismatched(cells, "charge_pump", "alder", "_m"), mismatched(cells, "charge_pump", "alder", "_m")
    other = mismatched(cells, "charge_pump", "birch", "_m")
    assert first == again and first != other and first.startswith(".subckt charge_pump_m a b vdd vss")
    assert first.endswith(".ends charge_pump_m") and "rx a b 1k" in first and "$ note" in first
    offsets = [float(re.search(r"delvtrand=(\S+)", mismatched(cells, "charge_pump", f"s{n}", "")[0:200])[1])
               for n in range(400)]
    sigma = math.sqrt(sum(x * x for x in offsets) / len(offsets))
    assert 0.0045 < sigma < 0.0055, sigma
    for bad in (cells.replace("nfin=4 ", ""), cells.replace("charge_pump", "other")):
        try:
            mismatched(bad, "charge_pump", "alder", "_m")
        except BenchError:
            continue
        raise AssertionError("mismatched took a cell it cannot offset")
    assert bit_params(3, 13) == {"b1": 1, "b2": 1, "b3": 1, "b4": 0, "b5": 0, "t0": 1, "t1": 0, "t2": 1, "t3": 1}
    print("pump.py selftest: passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", nargs="?", default="all", help="all, selftest, or a comma list of "
                        + ", ".join(SECTIONS))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if args.what == "selftest":
        selftest()
        return
    wanted = list(SECTIONS) if args.what == "all" else args.what.split(",")
    unknown = [name for name in wanted if name not in SECTIONS]
    if unknown:
        raise SystemExit(f"pump.py: no section {unknown}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "pump" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(args.corner, folder, args.jobs)
    lines = [f"# Detectors and pump, {args.corner}, schematic", ""]
    figures = {}
    try:
        for name in wanted:
            title, section = SECTIONS[name]
            lines += [f"## {title}", ""]
            figures.update(section(bench, lines))
            lines.append("")
    except BenchError as error:
        print("\n".join(lines))
        raise SystemExit(f"pump.py: {error}")
    report = "\n".join(lines)
    (folder / "pump.md").write_text(report + "\n")
    print(report)
    for key, value in figures.items():
        print(f"pump_{key} = {value:.6g}")


if __name__ == "__main__":
    main()
