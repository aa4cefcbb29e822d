#!/usr/bin/env python3
"""Block benches of the phase detectors and the charge pump at one corner.

Under signoff the model header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run folder
from $SIGNOFF_DIR. Outside it they come from --header and --netlist, or from tools/corner.py and analog/.
"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from measure import MeasureError, read_waves  # noqa: E402
from measure.timing import differential_crossings  # noqa: E402
from mismatch import MismatchError, mismatched  # noqa: E402

PERIOD = 312.5e-12
OFFSETS_PS = [-10, -5, 0, 5, 10]
STRAIGHT_PS = [-5, 0, 5]
STEER_PS = [-4, 4]
END_PS = [-2, 2]
END_VD = [-0.3, 0.3]
BANDS = range(6)
LAW_TRIMS = [0, 8, 16, 31]
LAW_IBIAS_UA = 90
# band 4 at trim 8 gives 7 uA, the middle of the currents that the trim sets at 1.6 to 3.2 GHz
STEER_BAND, STEER_TRIM = 4, 8
FORCE_BAND, FORCE_TRIM = 0, 16
LINEARITY_IBIAS_UA = [45, 90, 135, 185]
BAND_SCALE = [1.0, 0.751, 0.563, 0.423, 0.312, 0.230]
SEEDS = ["alder", "birch", "cedar"]
# the operating point is found or not depending on the summing-node guess, so a few are tried
SUM_LEVELS = [0.73, 0.76, 0.65]
# the force runs reach both rails at band 0, trim 16 and 90 ua with C at 250 ff
SEGMENTS_NS = {"settle": 0.3, "hold": 0.5, "up": 6.5, "down": 9.0}
LINEAR_SHARE = 0.9
HOLD_VD = [-0.45, -0.35, 0.35, 0.45]
APART_LIMIT_MV = 5.0
# the echo with which each deck ends
ENDS = {"pump": "pump bench done", "pump_hold": "hold bench done", "pump_cin": "input bench done",
        "pump_law": "dc law bench done", "pump_force": "force bench done", "pump_loop": "loop bench done"}
CELLS = ("xor_detector", "charge_pump", "delay_cell", "band_buffer", "bias_vi", "cml_to_cmos", "mux2", "edge_shaper")
HIERARCHY = ("delay_line", "mux_tree")


class BenchError(Exception):
    pass


# measurement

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
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is {text}")
    return values


def zero_crossing(offsets, rates):
    """Least-squares line through (offset, rate): slope and the offset at which the rate is zero."""
    if len(offsets) != len(rates) or len(set(offsets)) < 2:
        raise BenchError("a line needs two or more distinct offsets")
    count = len(offsets)
    mean_x, mean_y = sum(offsets) / count, sum(rates) / count
    sxx = sum((x - mean_x) ** 2 for x in offsets)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(offsets, rates)) / sxx
    if slope == 0:
        raise BenchError("the rate does not move with the offset")
    return slope, mean_x - mean_y / slope


def rising(slope):
    """A longer line must raise vd; the other sign is a wiring or sense fault, never a figure."""
    if slope <= 0:
        raise BenchError(f"rate falls with the offset (slope {slope:.4g}): detector or pump sense reversed")
    return slope


def worst(values):
    """Index of the value of largest magnitude."""
    if not values:
        raise BenchError("no values to take the worst of")
    return max(range(len(values)), key=lambda index: abs(values[index]))


def steer_gain(slope, icp, capacitance, period=PERIOD):
    """Measured d(vd)/dt per second of spacing error over the ideal 8 Icp / (T C).

    Each detector steers one tail, and a spacing error e moves each detector's duty by 2 e / T, so the
    differential current is 8 Icp e / T, which is 4 Icp / T per second of line delay error (2 e)."""
    if icp <= 0 or capacitance <= 0 or period <= 0:
        raise BenchError(f"no ideal gain from Icp {icp}, C {capacitance}, T {period}")
    return slope / (8 * icp / (period * capacitance))


def fit_slope(time, values, low, high):
    """Least-squares slope of values against time over the samples whose value lies within [low, high].

    The samples must form one run, so a ramp that turns inside the window fails."""
    inside = [index for index, value in enumerate(values) if low <= value <= high]
    if len(inside) < 3:
        raise BenchError(f"fewer than three samples between {low} and {high}")
    if inside[-1] - inside[0] + 1 != len(inside):
        raise BenchError(f"the ramp leaves and re-enters {low} to {high}")
    xs = [time[index] for index in inside]
    ys = [values[index] for index in inside]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise BenchError("no time span to fit")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx


def linear_end(time, values, rate, start, share=LINEAR_SHARE, window=20e-12):
    """Value of a ramp at the first point after start where its slope over window falls below share of rate.

    A ramp that never slows (it was cut short of its rail) has no end and fails."""
    if rate == 0:
        raise BenchError("no rate to compare with")
    index = next((n for n, moment in enumerate(time) if moment >= start), None)
    if index is None:
        raise BenchError("the ramp starts after the run")
    later = index
    while later < len(time):
        while later < len(time) and time[later] < time[index] + window:
            later += 1
        if later >= len(time):
            break
        slope = (values[later] - values[index]) / (time[later] - time[index])
        if slope / rate < share:
            return values[index]
        index += 1
    raise BenchError("the ramp never slowed to its rail")


def segment_mean(time, values, start, stop):
    """Mean of values over [start, stop], by the trapezoid rule on the samples."""
    if stop <= start or time[0] > start or time[-1] < stop:
        raise BenchError(f"window {start:.4e} to {stop:.4e} outside the run")
    area = 0.0
    for index in range(len(time) - 1):
        left, right = max(time[index], start), min(time[index + 1], stop)
        if right > left:
            share_left = (left - time[index]) / (time[index + 1] - time[index])
            share_right = (right - time[index]) / (time[index + 1] - time[index])
            at_left = values[index] + share_left * (values[index + 1] - values[index])
            at_right = values[index] + share_right * (values[index + 1] - values[index])
            area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)


def force_figures(time, vd, segments_ns=SEGMENTS_NS):
    """Hold drift, force slew rates, rails and the linear range from the force run's vd."""
    settle = segments_ns["settle"] * 1e-9
    hold = settle + segments_ns["hold"] * 1e-9
    up = hold + segments_ns["up"] * 1e-9
    down = up + segments_ns["down"] * 1e-9
    if time[-1] < down * (1 - 1e-6):
        raise BenchError(f"the force run stopped at {time[-1] * 1e9:.3f} ns of {down * 1e9:.3f} ns")
    quarter = (hold - settle) / 4
    hold_rate = (segment_mean(time, vd, hold - quarter, hold) - segment_mean(time, vd, settle + quarter,
                                                                              settle + 2 * quarter)) / (2 * quarter)
    up_part = [(moment, value) for moment, value in zip(time, vd) if hold <= moment <= up]
    down_part = [(moment, value) for moment, value in zip(time, vd) if up <= moment <= down]
    fast = fit_slope([m for m, _ in up_part], [v for _, v in up_part], 0.1, 0.3)
    slow = fit_slope([m for m, _ in down_part], [v for _, v in down_part], -0.2, 0.2)
    if fast <= 0 or slow >= 0:
        raise BenchError(f"force_fast moves vd at {fast * 1e-9:+.3f} V/ns and force_slow at {slow * 1e-9:+.3f} V/ns")
    crossing_up = next(m for m, v in up_part if v >= 0.1)
    crossing_down = next(m for m, v in down_part if v <= 0.0)
    high = linear_end([m for m, _ in up_part], [v for _, v in up_part], fast, crossing_up)
    low = linear_end([m for m, _ in down_part], [v for _, v in down_part], slow, crossing_down)
    return {"hold_v_per_ns": hold_rate * 1e-9, "fast_v_per_ns": fast * 1e-9, "slow_v_per_ns": slow * 1e-9,
            "rail_fast": up_part[-1][1], "rail_slow": down_part[-1][1], "range_low": low, "range_high": high}


def held_range(presets, aparts, limit=APART_LIMIT_MV):
    """Range of vd over which the summing nodes stay within limit of each other.

    Each side is found between the largest preset inside the limit and the next one outside it, by linear
    interpolation; a side whose every preset is inside ends at its last preset, and a side whose first preset
    (the one nearest zero) is outside fails."""
    if len(presets) != len(aparts) or not presets:
        raise BenchError("presets and summing-node spreads differ in number")
    ends = []
    for sign in (-1, 1):
        side = sorted((abs(vd), abs(apart)) for vd, apart in zip(presets, aparts) if vd * sign > 0)
        if not side:
            raise BenchError(f"no preset on the {'low' if sign < 0 else 'high'} side")
        if side[0][1] > limit:
            raise BenchError(f"the summing nodes are {side[0][1]:.2f} mV apart already at vd {sign * side[0][0]:+.2f} V")
        end = side[-1][0]
        for (inner, inner_apart), (outer, outer_apart) in zip(side, side[1:]):
            if outer_apart > limit:
                end = inner + (limit - inner_apart) / (outer_apart - inner_apart) * (outer - inner)
                break
        ends.append(sign * end)
    return ends


def delay_errors(time, tap0p, tap0n, tap8p, tap8n, period):
    """Line delay error of each cycle: from each rising edge of tap0 to the next rising edge of tap8, less T/2."""
    starts = differential_crossings(time, tap0p, tap0n, "rise")
    ends = differential_crossings(time, tap8p, tap8n, "rise")
    errors = []
    for start in starts:
        later = [end for end in ends if end > start]
        if not later:
            break
        errors.append(later[0] - start - period / 2)
    if len(errors) < 3:
        raise BenchError(f"{len(errors)} line delays in the run")
    if any(abs(error) > period / 4 for error in errors[1:]):
        raise BenchError("the line delay strays more than a quarter period from T/2")
    return errors


def fit_retention(errors, skip=2, low=0.05, high=0.995, step=0.0005):
    """Per-cycle retention r of e_k = e_inf + a r^k fitted to the errors from index skip on.

    r is searched on a grid, e_inf and a by least squares at each r; a best r on the edge of the grid fails."""
    values = errors[skip:]
    if len(values) < 8:
        raise BenchError(f"{len(values)} cycles to fit, at least 8 are needed")
    best = None
    count = int(round((high - low) / step)) + 1
    for index in range(count):
        r = low + index * step
        basis = [r ** k for k in range(len(values))]
        n = len(values)
        sb, sbb = sum(basis), sum(b * b for b in basis)
        sy, sby = sum(values), sum(b * y for b, y in zip(basis, values))
        det = n * sbb - sb * sb
        if det == 0:
            continue
        amplitude = (n * sby - sb * sy) / det
        final = (sy - amplitude * sb) / n
        residual = sum((final + amplitude * b - y) ** 2 for b, y in zip(basis, values))
        if best is None or residual < best[0]:
            best = (residual, r, final, amplitude)
    residual, r, final, amplitude = best
    if r <= low + step / 2 or r >= high - step / 2:
        raise BenchError(f"the retention fit ends on the edge of its range (r = {r:.4f})")
    spread = math.sqrt(residual / len(values))
    if abs(amplitude) == 0 or spread > 0.1 * abs(amplitude):
        raise BenchError(f"the errors do not decay as one exponential (residual {spread:.3g} of {abs(amplitude):.3g})")
    return {"retention": r, "final": final, "amplitude": amplitude, "residual": spread,
            "fref_over_bw": 2 * math.pi / -math.log(r)}


def law_rows(log, count):
    """Rows of the dc law deck: band, trim, ibias and the four pair currents, in order, all present."""
    rows = []
    for line in log.splitlines():
        if not line.startswith("law "):
            continue
        fields = line.split()[1:]
        if len(fields) != 8:
            raise BenchError(f"unparsed law line: {line}")
        try:
            band, trim = int(fields[0]), int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise BenchError(f"unparsed law line: {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"unparsed law line: {line}")
        ibias, ap, an, bp, bn, cap = values
        if ibias <= 0 or ap + an <= 0 or bp + bn <= 0:
            raise BenchError(f"no current in law line: {line}")
        ideal = ibias * BAND_SCALE[band] * (8 + trim) / 64
        rows.append({"band": band, "trim": trim, "ibias": ibias, "icp_a": ap + an, "icp_b": bp + bn,
                     "icp": (ap + an + bp + bn) / 2, "ratio": (ap + an + bp + bn) / 2 / ibias,
                     "law": (ap + an + bp + bn) / 2 / ideal, "leak": max(an / (ap + an), bp / (bp + bn)),
                     "c_farad": cap})
    if len(rows) != count:
        raise BenchError(f"{len(rows)} law rows, expected {count}")
    return rows


# runs

class Bench:
    def __init__(self, corner, folder, jobs, header=None, netlist=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.jobs = jobs
        import corner as corners
        corners.spiceinit(self.folder)
        os.environ["SPICE_USERINIT_DIR"] = str(self.folder)
        self.header = self.folder / "header.spice"
        self.header.write_text(Path(header).read_text() if header else corners.header(corner))
        self.cells = self.folder / "cells.spice"
        if netlist:
            self.cells.write_text(Path(netlist).read_text())
        else:
            self.cells.write_text("".join((ROOT / "analog" / f"{leaf}.sp").read_text() + "\n" for leaf in CELLS))
        self.count = 0
        self.lock = threading.Lock()
        # the summing-node guess of the pump's decks, 1 for the first of SUM_LEVELS, the largest that any run took
        self.guess = 1

    def deck(self, name, params, straight=False, seed=None, control=""):
        text = (HERE / f"{name}.sp").read_text()
        text = text.replace(".include header.spice", f".include {self.header}")
        text = text.replace(".include ../../analog/xor_detector.sp\n", "")
        text = text.replace(".include ../../analog/charge_pump.sp", f".include {self.cells}")
        text = text.replace(".include cells.spice", f".include {self.cells}\n"
                            + "\n".join(f".include {ROOT / 'analog' / (part + '.sp')}" for part in HIERARCHY))
        if seed is not None:
            # detectors a and b and the pump each get their own draw; the dummy detector keeps none
            cells = self.cells.read_text()
            try:
                extra = [mismatched(cells, "xor_detector", f"{seed}/a", "_a"),
                         mismatched(cells, "xor_detector", f"{seed}/b", "_b"),
                         mismatched(cells, "charge_pump", seed, "_m")]
            except MismatchError as error:
                raise BenchError(str(error)) from None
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
        if control:
            if "* law steps\n" not in text:
                raise BenchError(f"{name}.sp has no place for the law steps")
            text = text.replace("* law steps\n", control)
        return text

    def run(self, name, params, names, straight=False, seed=None):
        return self.run_log(name, params, names, straight, seed)[0]

    def run_log(self, name, params, names, straight=False, seed=None, control=""):
        """Values, run folder and log of one deck, each run in a folder of its own."""
        with self.lock:
            self.count += 1
            stem = f"{name}_{self.count:03d}"
        levels = SUM_LEVELS if "sumlevel=" in (HERE / f"{name}.sp").read_text() else [None]
        for attempt, level in enumerate(levels):
            folder = self.folder / (stem if attempt == 0 else f"{stem}_{attempt}")
            folder.mkdir(parents=True, exist_ok=True)
            settings = {**params, **({"sumlevel": level} if level else {})}
            (folder / f"{name}.sp").write_text(self.deck(name, settings, straight, seed, control))
            run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
            log = run.stdout + run.stderr
            (folder / f"{name}.log").write_text(log)
            if "operating point could not be simulated" not in log:
                break
        with self.lock:
            self.guess = max(self.guess, attempt + 1)
        # a measure that finds no crossing is reported by the missing result, if that result is asked for
        bad = [line for line in log.splitlines()
               if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small", line)
               and not re.match(r"\s*Error: (measure |RHS \"|&\w+: no such variable)", line)]
        if run.returncode or bad:
            raise BenchError(f"{stem}: ngspice failed: {bad[:2] or run.returncode}")
        if ENDS[name] not in run.stdout.splitlines():
            raise BenchError(f"{stem}: ngspice stopped before the end of {name}.sp, no '{ENDS[name]}' in its output")
        values = results(log, names)
        if "end_periods" in values and values["end_periods"] < float(params.get("clast", 20)) - 1e-6:
            raise BenchError(f"{stem}: the run stopped at {values['end_periods']:.2f} periods")
        return values, folder, log

    def many(self, calls):
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(lambda call: self.run(*call), calls))


MAIN = ["rate_v_per_ns", "vd_start_v", "vd_end_v", "sum_p_v", "sum_n_v", "vcp_v", "vcn_v", "pump_uw",
        "xor_each_uw", "tap_high_v", "tap_low_v", "tap_edge_ps", "end_periods"]
STEER = ["rate_v_per_ns", "end_periods"]


def bit_params(band, trim):
    params = {f"b{n}": int(band >= n) for n in range(1, 6)}
    params.update({f"t{n}": (trim >> n) & 1 for n in range(5)})
    return params


def law_control(settings, supply):
    """Control lines that set each band, trim and ibias, solve the operating point and print one law line."""
    lines = []
    for band, trim, ibias in settings:
        lines += [f"alter vb{n} dc = {supply if band >= n else 0}" for n in range(1, 6)]
        lines += [f"alter vt{n} dc = {supply if (trim >> n) & 1 else 0}" for n in range(5)]
        lines += [f"alter iref dc = {ibias}e-6", "op",
                  f"echo \"law {band} {trim} $&@nibm[ids] $&@n.xcp.nsap[ids] $&@n.xcp.nsan[ids] "
                  "$&@n.xcp.nsbp[ids] $&@n.xcp.nsbn[ids] $&@c.xcp.cfp[capacitance]\""]
    return "\n".join(lines) + "\n"


def supply_of(bench):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", bench.header.read_text(), flags=re.M)
    if not match:
        raise BenchError("the header sets no vdd")
    return float(match[1])


def law(bench, settings):
    try:
        values, _, log = bench.run_log("pump_law", {}, ["c_farad"], control=law_control(settings, supply_of(bench)))
        return law_rows(log, len(settings)), values["c_farad"]
    except BenchError:
        pass

    # at ss and -40 c a few settings solve only from another guess of the summing nodes, so each setting is run
    # alone and takes the other guesses that run_log tries; the guess that the batched run reached is kept
    rows, capacitance = [], None
    for setting in settings:
        values, _, log = bench.run_log("pump_law", {}, ["c_farad"], control=law_control([setting], supply_of(bench)))
        rows += law_rows(log, 1)
        capacitance = values["c_farad"]
    return rows, capacitance


def force_run(bench):
    params = {"ib": f"{LAW_IBIAS_UA}u", **bit_params(FORCE_BAND, FORCE_TRIM),
              **{key: f"{value}n" for key, value in SEGMENTS_NS.items()}}
    _, folder, _ = bench.run_log("pump_force", params, [])
    try:
        waves = read_waves(folder / "force.out", ["vcp", "vcn", "force_slow", "force_fast"], single_scale=True)
    except MeasureError as error:
        raise BenchError(f"{folder.name}: {error}") from None
    time = list(waves.time)
    vd = [p - n for p, n in zip(waves["vcp"], waves["vcn"])]
    return force_figures(time, vd)


def held(bench, presets=HOLD_VD):
    """Summing-node spread and vd drift after release at each preset vd."""
    calls = [("pump_hold", {"vd0": vd, "ib": f"{LAW_IBIAS_UA}u", **bit_params(STEER_BAND, STEER_TRIM)},
              ["vd_v", "apart_v", "drift_v_per_ns", "end_ns"]) for vd in presets]
    runs = bench.many(calls)
    for vd, run in zip(presets, runs):
        if run["end_ns"] < 1.2 - 1e-6:
            raise BenchError(f"the hold run at vd {vd:+.2f} V stopped at {run['end_ns']:.3f} ns")
    return runs


def steer_params(off):
    return {"off": f"{off}p", "ib": f"{LAW_IBIAS_UA}u", **bit_params(STEER_BAND, STEER_TRIM)}


# sections of the full bench

def offsets(bench, lines):
    calls = [("pump", steer_params(off), MAIN) for off in OFFSETS_PS]
    calls += [("pump", steer_params(off), MAIN, True) for off in STRAIGHT_PS]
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
    rising(slope)
    rows, capacitance = law(bench, [(STEER_BAND, STEER_TRIM, LAW_IBIAS_UA)])
    gain = steer_gain(slope * 1e9 * 1e12, rows[0]["icp"], capacitance)
    lines.append("")
    lines.append(f"Icp {rows[0]['icp'] * 1e6:.2f} uA at dc (band {STEER_BAND}, trim {STEER_TRIM}, ibias "
                 f"{rows[0]['ibias'] * 1e6:.1f} uA), C {capacitance * 1e15:.1f} fF: steering gain {gain:.3f} of "
                 "the ideal 8 Icp / (T C) per second of spacing error.")
    nominal = cross[OFFSETS_PS.index(0)]
    return {"gain_mv_per_ns_per_ps": slope * 1e3, "steer_gain": gain, "zero_offset_ps": zero,
            "zero_offset_straight_ps": zero_s, "gain_straight_mv_per_ns_per_ps": slope_s * 1e3,
            "power_uw": nominal["pump_uw"], "detector_each_uw": nominal["xor_each_uw"],
            "tap_low_v": nominal["tap_low_v"], "tap_high_v": nominal["tap_high_v"],
            "tap_edge_ps": nominal["tap_edge_ps"], "sum_node_v": nominal["sum_p_v"]}


def ends(bench, lines):
    calls = [("pump", {**steer_params(off), "vd0": vd}, MAIN) for vd in END_VD for off in END_PS]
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


def force(bench, lines):
    found = force_run(bench)
    lines.append(f"Band {FORCE_BAND}, trim {FORCE_TRIM}, ibias {LAW_IBIAS_UA} uA.")
    lines.append("")
    lines.append("| figure | value |")
    lines.append("|---|---|")
    lines.append(f"| force_fast d(vd)/dt, vd 0.1 to 0.3 V | {found['fast_v_per_ns']:+.3f} V/ns |")
    lines.append(f"| force_slow d(vd)/dt, vd 0.2 to -0.2 V | {found['slow_v_per_ns']:+.3f} V/ns |")
    lines.append(f"| both (hold) | {found['hold_v_per_ns'] * 1e3:+.4f} mV/ns |")
    lines.append(f"| vd after {SEGMENTS_NS['up']} ns of force_fast | {found['rail_fast']:+.3f} V |")
    lines.append(f"| vd after {SEGMENTS_NS['down']} ns of force_slow | {found['rail_slow']:+.3f} V |")
    lines.append(f"| linear range (slope within {LINEAR_SHARE:.0%} of the ramp) | {found['range_low']:+.3f} to "
                 f"{found['range_high']:+.3f} V |")
    holds = held(bench)
    lines.append("")
    lines.append(f"Released at a preset vd with the detectors at lock (band {STEER_BAND}, trim {STEER_TRIM}):")
    lines.append("")
    lines.append("| preset vd V | vd after 1.2 ns V | sum_p - sum_n mV | drift mV/ns |")
    lines.append("|---|---|---|---|")
    for vd, run in zip(HOLD_VD, holds):
        lines.append(f"| {vd:+.2f} | {run['vd_v']:+.4f} | {run['apart_v'] * 1e3:+.2f} | "
                     f"{run['drift_v_per_ns'] * 1e3:+.2f} |")
    low, high = held_range(HOLD_VD, [run["apart_v"] * 1e3 for run in holds])
    lines.append("")
    lines.append(f"The summing nodes stay within {APART_LIMIT_MV:g} mV of each other from vd {low:+.3f} to {high:+.3f} V.")
    return {"vd_held_low_v": low, "vd_held_high_v": high,
            "force_fast_v_per_ns": found["fast_v_per_ns"], "force_slow_v_per_ns": found["slow_v_per_ns"],
            "hold_drift_mv_per_ns": found["hold_v_per_ns"] * 1e3, "vd_max_v": found["rail_fast"],
            "vd_min_v": found["rail_slow"], "vd_linear_low_v": found["range_low"],
            "vd_linear_high_v": found["range_high"]}


def currents(bench, lines):
    settings = [(band, trim, LAW_IBIAS_UA) for band in BANDS for trim in LAW_TRIMS]
    settings += [(0, trim, ibias) for trim in (8, 31) for ibias in LINEARITY_IBIAS_UA if ibias != LAW_IBIAS_UA]
    settings += [(5, 0, ibias) for ibias in LINEARITY_IBIAS_UA if ibias != LAW_IBIAS_UA]
    rows, capacitance = law(bench, settings)
    lines.append("Steering pairs driven fully apart at dc (pair a into sp, pair b into sn); Icp is the mean of the two "
                 "tails, the law (8 + trim)/64 times the band scale.")
    lines.append("")
    lines.append("| band | trim | ibias uA | Icp uA | Icp / ibias | over the law | off side share |")
    lines.append("|---|---|---|---|---|---|---|")
    for row in rows:
        lines.append(f"| {row['band']} | {row['trim']} | {row['ibias'] * 1e6:.1f} | {row['icp'] * 1e6:.2f} | "
                     f"{row['ratio']:.4f} | {row['law']:.3f} | {row['leak']:.4f} |")
    laws = [row["law"] for row in rows]
    low, high = laws.index(min(laws)), laws.index(max(laws))
    return {"c_farad": capacitance, "law_low": laws[low], "law_high": laws[high],
            "icp_uA_band0_trim8": rows[LAW_TRIMS.index(8)]["icp"] * 1e6,
            "icp_over_c_v_per_ns": rows[LAW_TRIMS.index(8)]["icp"] / capacitance * 1e-9}


def input_capacitance(bench, lines):
    names = ["a_crossing_ff", "b_crossing_ff", "a_b_low_ff", "b_a_low_ff"]
    run = bench.run("pump_cin", {}, names)
    lines.append("| port | inputs at the crossing fF | other input low fF |")
    lines.append("|---|---|---|")
    lines.append(f"| a (ap) | {run['a_crossing_ff']:.3f} | {run['a_b_low_ff']:.3f} |")
    lines.append(f"| b (bp) | {run['b_crossing_ff']:.3f} | {run['b_a_low_ff']:.3f} |")
    return {"cin_a_ff": run["a_crossing_ff"], "cin_b_ff": run["b_crossing_ff"]}


def mismatch(bench, lines):
    calls = [("pump", steer_params(off), MAIN, False, seed) for seed in SEEDS for off in END_PS]
    runs = bench.many(calls)
    lines.append("Threshold offsets of 10 mV / sqrt(nfin) on every transistor of detectors a and b and the pump, "
                 "from named seeds.")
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


STEER_SETTINGS = [(0, 0), (0, 31), (5, 0), (5, 31)]


def steering(bench, lines):
    """Steering gain at the smallest and largest pump currents of the trim and band range."""
    calls = [("pump", {**steer_params(off), **bit_params(band, trim), "cfirst": 6, "clast": 14}, STEER)
             for band, trim in STEER_SETTINGS for off in STEER_PS]
    runs = bench.many(calls)
    rows, capacitance = law(bench, [(band, trim, LAW_IBIAS_UA) for band, trim in STEER_SETTINGS])
    lines.append(f"Spacing errors of {STEER_PS[0]} and {STEER_PS[1]} ps, ibias {LAW_IBIAS_UA} uA.")
    lines.append("")
    lines.append("| band | trim | Icp uA | steering gain | zero offset ps |")
    lines.append("|---|---|---|---|---|")
    figures = {}
    for index, ((band, trim), row) in enumerate(zip(STEER_SETTINGS, rows)):
        pair = runs[2 * index:2 * index + 2]
        slope, zero = zero_crossing(STEER_PS, [run["rate_v_per_ns"] for run in pair])
        gain = steer_gain(rising(slope) * 1e9 * 1e12, row["icp"], capacitance)
        lines.append(f"| {band} | {trim} | {row['icp'] * 1e6:.2f} | {gain:.3f} | {zero:+.3f} |")
        figures[f"steer_gain_band{band}_trim{trim}"] = gain
    return figures


def loopgain(bench, fref, band, trim, vd0, cycles):
    """Closed loop of line, bias, detectors and pump from a preset control: retention per cycle and fref / f_bw."""
    period = 1 / fref
    # T/200, and no longer than 1.5625 ps: at ff and 1.6 GHz a 3.1 ps step stopped at clk_p on the first edge
    params = {"tclk": f"{period:.6e}", "vd0": vd0, "cycles": cycles, "step": f"{min(period / 200, 1.5625e-12):.4e}",
              **bit_params(band, trim)}
    _, folder, _ = bench.run_log("pump_loop", params, [])
    try:
        waves = read_waves(folder / "loop.out", ["tap0p", "tap0n", "tap8p", "tap8n", "vcp", "vcn"], single_scale=True)
    except MeasureError as error:
        raise BenchError(f"{folder.name}: {error}") from None
    if waves.time[-1] < cycles * period * (1 - 1e-6):
        raise BenchError(f"{folder.name}: the run stopped at {waves.time[-1] * 1e9:.3f} ns")
    errors = delay_errors(waves.time, waves["tap0p"], waves["tap0n"], waves["tap8p"], waves["tap8n"], period)
    fit = fit_retention(errors)
    return {**fit, "errors_ps": [error * 1e12 for error in errors], "vd_end": float(waves["vcp"][-1] - waves["vcn"][-1])}


SECTIONS = {"offset": ("Gain and zero at 3.2 GHz", offsets),
            "ends": ("Held outputs at the ends of the control range", ends),
            "force": ("Force modes", force),
            "icp": ("Pump current", currents),
            "steer": ("Steering at the ends of the current range", steering),
            "cin": ("Detector input capacitance", input_capacitance),
            "mismatch": ("Zero offset with mismatch", mismatch)}


def characterise(bench, period=PERIOD, other_periods=()):
    """The model's figures at the bench's corner: the dc law, the steering gain and zero at the period, the
    steering gain at the other periods too, and the force run."""
    settings = [(band, trim, LAW_IBIAS_UA) for band in BANDS for trim in LAW_TRIMS]
    steer = [(STEER_BAND, STEER_TRIM, LAW_IBIAS_UA)]
    periods = [period] + [other for other in other_periods if abs(other - period) > 1e-15]
    points = [(each, off) for each in periods for off in STEER_PS]
    with ThreadPoolExecutor(bench.jobs) as pool:
        law_job = pool.submit(law, bench, settings + steer)
        force_job = pool.submit(force_run, bench)
        hold_job = pool.submit(held, bench)
        steer_runs = list(pool.map(lambda point: bench.run("pump", {**steer_params(point[1]), "per": f"{point[0]:.6e}",
                                                                    "cfirst": 3, "clast": 10}, STEER), points))
        rows, capacitance = law_job.result()
        forced = force_job.result()
        holds = hold_job.result()
    gains, zero = [], None
    for index, each in enumerate(periods):
        runs = steer_runs[index * len(STEER_PS):(index + 1) * len(STEER_PS)]
        slope, offset = zero_crossing(STEER_PS, [run["rate_v_per_ns"] for run in runs])
        gains.append((each, steer_gain(abs(slope) * 1e9 * 1e12, rows[-1]["icp"], capacitance, each)))
        if index == 0:
            zero, sense = offset, slope
    table = [[rows[band * len(LAW_TRIMS) + column]["ratio"] for column in range(len(LAW_TRIMS))] for band in BANDS]
    return {"c_farad": capacitance, "trims": LAW_TRIMS, "icp_over_ibias": table,
            "steer_gain": gains[0][1],
            "steer_period_s": period,
            "steer_table": [list(pair) for pair in sorted(gains)],
            "offset_ps": zero,
            "force_v_per_ns": {"slow": forced["slow_v_per_ns"], "fast": forced["fast_v_per_ns"]},
            "rails": {"slow": forced["rail_slow"], "fast": forced["rail_fast"]},
            "hold_v_per_ns": forced["hold_v_per_ns"],
            "vd_range": held_range(HOLD_VD, [run["apart_v"] * 1e3 for run in holds]),
            "sign": 1 if sense > 0 else -1, "sum_guess": bench.guess}


def selftest():
    failures = []

    def check(name, condition):
        if not condition:
            failures.append(name)

    def raises(function, *arguments):
        try:
            function(*arguments)
        except (BenchError, MismatchError):
            return True
        return False

    slope, zero = zero_crossing([-10, -5, 0, 5, 10], [6.4e-3 * (x - 1.5) for x in (-10, -5, 0, 5, 10)])
    check("known slope and zero", abs(slope - 6.4e-3) < 1e-9 and abs(zero - 1.5) < 1e-9)
    slope, zero = zero_crossing([10, -10, 5, 0, -5], [6.4e-3 * (x - 1.5) for x in (10, -10, 5, 0, -5)])
    check("order of points does not matter", abs(slope - 6.4e-3) < 1e-9 and abs(zero - 1.5) < 1e-9)
    check("zero of two points", abs(zero_crossing([-2, 2], [-3.2e-3, 9.6e-3])[1] + 1.0) < 1e-9)
    slope, zero = zero_crossing([-4, 4], [5e-3, -3e-3])
    check("falling line keeps its sign", slope < 0 and abs(zero - 1.0) < 1e-9)
    check("falling line is a sense fault", raises(rising, slope))
    for bad in (([0, 0], [1e-3, 2e-3]), ([1], [1e-3]), ([-5, 5], [1e-3]), ([-5, 5], [1e-3, 1e-3])):
        check(f"zero_crossing refuses {bad}", raises(zero_crossing, *bad))
    check("worst of unequal values", worst([0.4, -1.2, 0.9]) == 1 and worst([0.9, -1.2, 0.4]) == 1)
    check("worst in both orders", worst([1.3, -1.2]) == 0 and worst([-1.2, 1.3]) == 1)
    check("worst of nothing fails", raises(worst, []))

    # steering gain: 16 uA into 100 fF at 312.5 ps gives 4.096 mV/ns per ps when the steering is full
    ideal = 8 * 16e-6 / (312.5e-12 * 100e-15)
    check("full steering is 1", abs(steer_gain(ideal, 16e-6, 100e-15) - 1.0) < 1e-12)
    check("half the slope is half the steering", abs(steer_gain(ideal / 2, 16e-6, 100e-15) - 0.5) < 1e-12)
    check("twice the capacitance doubles the steering", abs(steer_gain(ideal, 16e-6, 200e-15) - 2.0) < 1e-12)
    check("no current fails", raises(steer_gain, ideal, 0.0, 100e-15))

    # force figures on a made-up run of its own segments: flat, 0.5 V/ns up to 0.6 V, -0.4 V/ns down to -0.6 V
    segments = {"settle": 0.3, "hold": 0.5, "up": 2.5, "down": 3.5}
    step = 1e-12
    time = [n * step for n in range(int(6.8e-9 / step) + 1)]
    vd = []
    for moment in time:
        if moment < 0.8e-9:
            value = 1e-3 * (moment - 0.3e-9) / 1e-9 if moment > 0.3e-9 else 0.0
        elif moment < 3.3e-9:
            value = min(0.6, 0.5e-3 + 0.5 * (moment - 0.8e-9) / 1e-9)
        else:
            value = max(-0.6, 0.6 - 0.4 * (moment - 3.3e-9) / 1e-9)
        vd.append(value)
    found = force_figures(time, vd, segments)
    check("known fast rate", abs(found["fast_v_per_ns"] - 0.5) < 1e-6)
    check("known slow rate", abs(found["slow_v_per_ns"] + 0.4) < 1e-6)
    check("known hold drift", abs(found["hold_v_per_ns"] - 1e-3) < 1e-6)
    check("known rails", abs(found["rail_fast"] - 0.6) < 1e-9 and abs(found["rail_slow"] + 0.6) < 1e-9)
    check("linear range ends at the rails", abs(found["range_high"] - 0.6) < 0.011 and abs(found["range_low"] + 0.6) < 0.011)
    swapped = [-value for value in vd]
    check("swapped force sense fails", raises(force_figures, time, swapped, segments))
    check("a run cut short fails", raises(force_figures, time[:len(time) // 2], vd[:len(vd) // 2], segments))
    never = [value if moment < 3.3e-9 else 0.6 - 0.4 * (moment - 3.3e-9) / 1e-9 for moment, value in zip(time, vd)]
    check("a ramp that never reaches its rail fails", raises(force_figures, time, never, segments))

    errors = [0.3e-12 + 12e-12 * 0.84 ** k for k in range(30)]
    fit = fit_retention(errors)
    check("known retention", abs(fit["retention"] - 0.84) < 0.001 and abs(fit["final"] - 0.3e-12) < 1e-15)
    check("known bandwidth", abs(fit["fref_over_bw"] - 2 * math.pi / -math.log(0.84)) < 0.3)
    check("negative errors decay the same", abs(fit_retention([-e for e in errors])["retention"] - 0.84) < 0.001)
    check("a constant error has no retention", raises(fit_retention, [1e-12] * 30))
    check("too few cycles fail", raises(fit_retention, errors[:9]))
    check("a ringing error fails", raises(fit_retention, [12e-12 * (-0.84) ** k for k in range(30)]))
    step = 0.1e-12
    period = 312.5e-12
    time = [n * step for n in range(int(10 * period / step))]
    delays = [period / 2 + 10e-12 * 0.5 ** (moment // period) for moment in time]
    tap0 = [math.sin(2 * math.pi * moment / period) for moment in time]
    tap8 = [math.sin(2 * math.pi * (moment - delay) / period) for moment, delay in zip(time, delays)]
    zeros = [0.0] * len(time)
    found = delay_errors(time, tap0, zeros, tap8, zeros, period)
    check("known delay errors", abs(found[0] - 5e-12) < 0.1e-12 and abs(found[2] - 1.25e-12) < 0.1e-12)
    check("inverted tap8 fails", raises(delay_errors, time, tap0, zeros, zeros, tap8, period))

    presets = [-0.5, -0.45, -0.4, -0.35, 0.35, 0.4, 0.45, 0.5]
    aparts = [12.0, 7.0, 3.0, 2.0, -2.0, -4.0, -6.0, -9.0]
    low, high = held_range(presets, aparts)
    check("known held range", abs(low + 0.425) < 1e-9 and abs(high - 0.425) < 1e-9)
    low2, high2 = held_range(list(reversed(presets)), list(reversed(aparts)))
    check("held range in both orders", abs(low2 - low) < 1e-12 and abs(high2 - high) < 1e-12)
    check("all inside ends at the last preset", held_range(presets, [1.0] * 8) == [-0.5, 0.5])
    check("outside at the first preset fails", raises(held_range, presets, [1, 1, 1, 6, 1, 1, 1, 1]))
    check("one side missing fails", raises(held_range, presets[4:], aparts[4:]))
    check("unequal lists fail", raises(held_range, presets, aparts[1:]))

    law_log = ("law 0 8 9.0e-05 2.3e-05 1e-09 1e-09 2.3e-05 1e-13\n"
               "law 5 31 9.0e-05 1.0e-05 0 0 1.2e-05 1e-13\n")
    rows = law_rows(law_log, 2)
    check("known law ratio", abs(rows[0]["ratio"] - (2.3e-5 + 1e-9) / 9e-5) < 1e-12)
    check("known law against the ideal", abs(rows[1]["law"] - 1.1e-5 / (9e-5 * 0.230 * 39 / 64)) < 1e-12)
    check("off side share", abs(rows[0]["leak"] - 1e-9 / (2.3e-5 + 1e-9)) < 1e-12)
    check("a missing law row fails", raises(law_rows, law_log, 3))
    check("a garbled law row fails", raises(law_rows, law_log.replace("2.3e-05 1e-09", "2.3e-05 x", 1), 2))
    check("a short law row fails", raises(law_rows, "law 0 8 9e-05 2e-05\n", 1))
    check("a dead tail fails", raises(law_rows, "law 0 8 9e-05 0 0 1e-05 0 1e-13\n", 1))

    log = "result rate_v_per_ns -1.5E-03\nresult end_periods 20\nvd_early            =  -2.5e-01 from= 1e-09 to= 2e-09\n"
    check("known results", results(log, ["rate_v_per_ns", "end_periods", "vd_early"]) == {
        "rate_v_per_ns": -1.5e-3, "end_periods": 20.0, "vd_early": -0.25})
    for garbled in ("result rate_v_per_ns \n", "result rate_v_per_ns nan-ish\n", "rate_v_per_ns = failed\n", "",
                    "result rate_v_per_ns nan\n"):
        check(f"results refuses {garbled!r}", raises(results, garbled, ["rate_v_per_ns"]))
    cells = ".subckt charge_pump a b vdd vss\nNa a b vss vss nmos_lvt nfin=4 l=21n $ note\nrx a b 1k\n.ends charge_pump\n"
    first, again = mismatched(cells, "charge_pump", "alder", "_m"), mismatched(cells, "charge_pump", "alder", "_m")
    other = mismatched(cells, "charge_pump", "birch", "_m")
    check("seeded offsets repeat", first == again and first != other)
    check("renamed cell", first.startswith(".subckt charge_pump_m a b vdd vss") and first.endswith(".ends charge_pump_m"))
    check("other lines kept", "rx a b 1k" in first and "$ note" in first)
    offsets = [float(re.search(r"delvtrand=(\S+)", mismatched(cells, "charge_pump", f"s{n}", "")[0:200])[1])
               for n in range(400)]
    sigma = math.sqrt(sum(x * x for x in offsets) / len(offsets))
    check("offset sigma of 10 mV / sqrt(4)", 0.0045 < sigma < 0.0055)
    for bad in (cells.replace("nfin=4 ", ""), cells.replace("charge_pump", "other")):
        check("mismatched refuses a cell it cannot offset", raises(mismatched, bad, "charge_pump", "alder", "_m"))
    check("bits of band 3, trim 13", bit_params(3, 13) == {"b1": 1, "b2": 1, "b3": 1, "b4": 0, "b5": 0, "t0": 1,
                                                           "t1": 0, "t2": 1, "t3": 1, "t4": 0})
    check("bits of trim 31", [bit_params(0, 31)[f"t{n}"] for n in range(5)] == [1] * 5)
    for name in failures:
        print(f"pump.py selftest failed: {name}")
    print(f"pump.py selftest: {'passed' if not failures else 'failed'}")
    return not failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", nargs="?", default="all", help="all, selftest, characterise, or a comma list of "
                        + ", ".join(SECTIONS))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--json", help="characterise: write the figures here")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--fref", type=float, default=3.2e9, help="characterise and loopgain: reference")
    parser.add_argument("--steer-fref", type=float, action="append", default=[],
                        help="characterise: the steering gain at this reference too")
    parser.add_argument("--band", type=int, default=0, help="loopgain: band")
    parser.add_argument("--trim", type=int, default=8, help="loopgain: trim")
    parser.add_argument("--vd0", type=float, default=0.0, help="loopgain: preset vd")
    parser.add_argument("--cycles", type=int, default=30, help="loopgain: reference cycles")
    args = parser.parse_args()
    if args.what == "selftest":
        sys.exit(0 if selftest() else 1)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    default = ROOT / "build" / "pump" / args.corner
    if args.what == "characterise" and args.json:
        default = Path(args.json).resolve().parent / "pump_run"
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or default).resolve()
    bench = Bench(args.corner, folder, args.jobs, args.header, args.netlist)
    if args.what == "loopgain":
        try:
            found = loopgain(bench, args.fref, args.band, args.trim, args.vd0, args.cycles)
        except (BenchError, MeasureError) as error:
            raise SystemExit(f"pump.py: {error}")
        print("line delay error each cycle, ps: " + " ".join(f"{value:+.2f}" for value in found["errors_ps"]))
        print(f"retention = {found['retention']:.4f}")
        print(f"fref_over_bw = {found['fref_over_bw']:.2f}")
        print(f"final_error_ps = {found['final'] * 1e12:.3f}")
        print(f"fit_residual_ps = {found['residual'] * 1e12:.3f}")
        print(f"vd_end = {found['vd_end']:.4f}")
        print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f}")
        return
    if args.what == "characterise":
        try:
            figures = characterise(bench, 1 / args.fref, [1 / fref for fref in args.steer_fref])
        except (BenchError, MeasureError) as error:
            print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f}")
            raise SystemExit(f"pump.py: {error}")
        figures["cpu_seconds"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        text = json.dumps(figures, indent=1)
        if args.json:
            Path(args.json).write_text(text + "\n")
        print(text)
        print(f"cpu_seconds = {figures['cpu_seconds']:.1f}")
        return
    wanted = list(SECTIONS) if args.what == "all" else args.what.split(",")
    unknown = [name for name in wanted if name not in SECTIONS]
    if unknown:
        raise SystemExit(f"pump.py: no section {unknown}")
    lines = [f"# Detectors and pump, {args.corner}, schematic", ""]
    figures = {}
    try:
        for name in wanted:
            title, section = SECTIONS[name]
            lines += [f"## {title}", ""]
            figures.update(section(bench, lines))
            lines.append("")
    except (BenchError, MeasureError) as error:
        print("\n".join(lines))
        raise SystemExit(f"pump.py: {error}")
    report = "\n".join(lines)
    (folder / "pump.md").write_text(report + "\n")
    print(report)
    for key, value in figures.items():
        print(f"pump_{key} = {value:.6g}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f}")


if __name__ == "__main__":
    main()
