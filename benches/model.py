#!/usr/bin/env python3
"""Real-number model of the strobe around the real logic, fitted to the block benches of one corner.

Under signoff the model header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run folder
from $SIGNOFF_DIR. The loop bench imports characterise_kept, build, search and settle.
"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches" / "block"))

from measure import MeasureError, lag  # noqa: E402

MODEL = ROOT / "model"
SOURCES = ["parameters", "line", "bias", "detector", "pump", "phase_window", "divider", "rc_timer", "retime",
           "selector", "strobe_model", "bench"]
LOGIC_LIST = ROOT / "rtl" / "strobe_ctrl.f"
HIERARCHY = ["delay_line", "mux_tree", "phase_window", "strobe"]
RUN_FOLDER = {"line.py": "--run", "pump.py": "--out", "rc.py": "--out"}
BANDS = 6
OPERATING_HZ = (1.6e9, 3.2e9)
DRIFT_ENDS = [(-40.0, 0.735), (125.0, 0.665)]
DRIFT_CYCLES = 20000
DRIFT_LEVELS = "0"
DRIFT_BANDS = "0,5"
SEARCH_LIMIT = 320
SCAN_POINTS = 33
SCAN_RESOLUTION_HZ = 2e6
STEP_V = 0.002
STEP_CYCLES = 64
NEAR_LOCK_FLOOR = 1e-4
# the lag moves the loop's root fast near critical damping, so the bandwidth is printed at these shares of it too
LAG_SHARES = (0.9, 1.1)
# a band whose slow rail is this much late is late under force_slow, whatever the window and the rail's extrapolation
SEARCH_MARGIN_PS = 10.0
# the window's edges for one reference's search, at the plan's 1 ps for a short block bench
KEPT_WINDOW_STEP = "1p"
# the kept band runs at this many divisions of the tuning range, since a shape-preserving cubic through levels 117 mV
# apart puts a quarter more gain than the line has 50 mV to the slow side of lock
KEPT_DIVISIONS = 24

ADDRESS = {"code": 0, "mode": 1, "trim_override": 2, "lock_count": 9, "loss_count": 10, "status": 11,
           "applied_code": 12, "rc_count": 13}
ENABLE, BAND_OVERRIDE, TRIM_OVERRIDE, RELOCK, TRACK_START = 1, 2, 32, 64, 128


class ModelError(Exception):
    pass


# characterisation files

def number(value, what, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{what}: {value!r} is not a number")
    if not low <= value <= high:
        raise ModelError(f"{what}: {value} outside {low} to {high}")
    return float(value)


def numbers(values, what, length=None, low=-math.inf, high=math.inf):
    if not isinstance(values, list) or not values:
        raise ModelError(f"{what}: {values!r} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ModelError(f"{what}: {len(values)} values, expected {length}")
    return [number(value, f"{what}[{index}]", low, high) for index, value in enumerate(values)]


def field(data, key, what):
    if not isinstance(data, dict) or key not in data:
        raise ModelError(f"{what}: no field {key}")
    return data[key]


def read_json(path, what):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"{what}: cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{what}: {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{what}: {path} holds no object")
    return data


def check_line(data, complete=True, wanted=None):
    vd = numbers(field(data, "vd", "line"), "line vd")
    if any(later <= earlier for earlier, later in zip(vd, vd[1:])):
        raise ModelError(f"line vd levels do not rise: {vd}")
    rails = field(data, "rails", "line")
    line = {"vdd": number(field(data, "vdd", "line"), "line vdd", 0.1, 2.0),
            "temp": number(field(data, "temp", "line"), "line temp", -60, 200),
            "vd": vd,
            "rails": {side: number(field(rails, side, "line rails"), f"line rail {side}") for side in ("slow", "fast")},
            "ibias_ua": numbers(field(data, "ibias_ua", "line"), "line ibias_ua", len(vd), 0, 1e4),
            "bands": {}}
    for entry in field(data, "bands", "line"):
        band = int(number(field(entry, "band", "line band"), "line band", 0, BANDS - 1))
        if band in line["bands"]:
            raise ModelError(f"line band {band} appears twice")
        rail_delay = field(entry, "rail_delay_ps", f"line band {band}")
        line["bands"][band] = {
            "vd": vd,
            "delay_ps": numbers(field(entry, "delay_ps", f"line band {band}"), f"line band {band} delay_ps", len(vd),
                                1e-3, 1e5),
            "rail_delay_ps": {side: number(field(rail_delay, side, f"line band {band} rail_delay_ps"),
                                           f"line band {band} rail delay {side}", 1e-3, 1e5)
                              for side in ("slow", "fast")}}
    if wanted is not None:
        if sorted(line["bands"]) != sorted(wanted):
            raise ModelError(f"line has bands {sorted(line['bands'])}, expected {sorted(wanted)}")
    elif sorted(line["bands"]) != list(range(BANDS)) and (complete or not {0, BANDS - 1} <= set(line["bands"])):
        raise ModelError(f"line has bands {sorted(line['bands'])}, expected 0 to {BANDS - 1}")
    return line


def check_pump(data):
    trims = numbers(field(data, "trims", "pump"), "pump trims", low=0, high=31)
    if len(trims) < 2 or any(later <= earlier for earlier, later in zip(trims, trims[1:])):
        raise ModelError(f"pump trims must rise: {trims}")
    ratios = field(data, "icp_over_ibias", "pump")
    if not isinstance(ratios, list) or len(ratios) != BANDS:
        raise ModelError(f"pump icp_over_ibias: expected {BANDS} bands")
    force = field(data, "force_v_per_ns", "pump")
    rails = field(data, "rails", "pump")
    vd_range = numbers(field(data, "vd_range", "pump"), "pump vd_range", 2)
    if vd_range[0] >= vd_range[1]:
        raise ModelError(f"pump vd_range {vd_range} is empty")
    sign = number(field(data, "sign", "pump"), "pump sign")
    if sign not in (-1.0, 1.0):
        raise ModelError(f"pump sign {sign} is neither +1 nor -1")
    pump = {"c_farad": number(field(data, "c_farad", "pump"), "pump c_farad", 1e-16, 1e-9),
            "trims": trims,
            "icp_over_ibias": [numbers(row, f"pump icp_over_ibias band {band}", len(trims), 1e-4, 100)
                               for band, row in enumerate(ratios)],
            "steer": steer_table(field(data, "steer_table", "pump")),
            "lag": lag_table(data["lag_table"]) if "lag_table" in data else None,
            "offset_ps": number(field(data, "offset_ps", "pump"), "pump offset_ps", -100, 100),
            "force_v_per_ns": {side: number(field(force, side, "pump force_v_per_ns"), f"pump force {side}")
                               for side in ("slow", "fast")},
            "rails": {side: number(field(rails, side, "pump rails"), f"pump rail {side}") for side in ("slow", "fast")},
            "hold_v_per_ns": number(field(data, "hold_v_per_ns", "pump"), "pump hold_v_per_ns"),
            "vd_range": vd_range,
            "sign": sign}
    if 0.0 in pump["force_v_per_ns"].values():
        raise ModelError("pump force slew is zero")
    if pump["rails"]["slow"] == pump["rails"]["fast"]:
        raise ModelError("pump rails are equal")
    return pump


def steer_table(rows):
    """Steering gain against the period, in rising period."""
    if not isinstance(rows, list) or not rows or not all(isinstance(row, list) and len(row) == 2 for row in rows):
        raise ModelError(f"pump steer_table must list [period_s, gain] pairs: {rows}")
    table = [(number(period, "pump steer period", 1e-12, 1e-6), number(gain, "pump steer gain", 1e-3, 100))
             for period, gain in rows]
    if any(later[0] <= earlier[0] for earlier, later in zip(table, table[1:])):
        raise ModelError(f"pump steer_table periods must rise: {rows}")
    return table


def lag_table(rows):
    """The loop's lag in reference cycles against the period, in rising period."""
    if not isinstance(rows, list) or not rows or not all(isinstance(row, list) and len(row) == 2 for row in rows):
        raise ModelError(f"pump lag_table must list [period_s, cycles] pairs: {rows}")
    table = [(number(period, "pump lag period", 1e-12, 1e-6), number(cycles, "pump lag", 0, lag.LONGEST_LAG))
             for period, cycles in rows]
    if any(later[0] <= earlier[0] for earlier, later in zip(table, table[1:])):
        raise ModelError(f"pump lag_table periods must rise: {rows}")
    return table


def check_rc(data):
    return {"t_rc_ns": number(field(data, "t_rc_ns", "rc"), "rc t_rc_ns", 1e-3, 1e6)}


def check_window(data):
    window = {"early_ps": number(field(data, "early_ps", "window"), "window early_ps", -100, 100),
              "late_ps": number(field(data, "late_ps", "window"), "window late_ps", -100, 100)}
    if window["early_ps"] >= window["late_ps"]:
        raise ModelError(f"window edges {window['early_ps']} and {window['late_ps']} ps are crossed")
    return window


# fitting

def monotone_slopes(x, y):
    """Slopes at the knots of a shape-preserving cubic (Fritsch and Carlson, three-point ends)."""
    if len(x) != len(y) or len(x) < 2:
        raise ModelError("a curve needs two or more knots")
    steps = [later - earlier for earlier, later in zip(x, x[1:])]
    if any(step <= 0 for step in steps):
        raise ModelError(f"knots do not rise: {x}")
    secants = [(y[i + 1] - y[i]) / steps[i] for i in range(len(steps))]
    if len(x) == 2:
        return secants * 2
    slopes = [0.0] * len(x)
    for i in range(1, len(x) - 1):
        left, right = secants[i - 1], secants[i]
        if left * right > 0:
            before, after = 2 * steps[i] + steps[i - 1], steps[i] + 2 * steps[i - 1]
            slopes[i] = (before + after) / (before / left + after / right)

    def end(h0, h1, m0, m1):
        slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        if slope * m0 <= 0:
            return 0.0
        if m0 * m1 < 0 and abs(slope) > 3 * abs(m0):
            return 3 * m0
        return slope

    slopes[0] = end(steps[0], steps[1], secants[0], secants[1])
    slopes[-1] = end(steps[-1], steps[-2], secants[-1], secants[-2])
    return slopes


def hermite(x, y, slopes, point):
    """The model's curve: cubic hermite between knots, straight beyond the ends."""
    if point <= x[0]:
        return y[0] + slopes[0] * (point - x[0])
    if point >= x[-1]:
        return y[-1] + slopes[-1] * (point - x[-1])
    i = max(index for index in range(len(x) - 1) if x[index] <= point)
    h = x[i + 1] - x[i]
    s = (point - x[i]) / h
    return ((2 * s ** 3 - 3 * s ** 2 + 1) * y[i] + (s ** 3 - 2 * s ** 2 + s) * h * slopes[i]
            + (3 * s ** 2 - 2 * s ** 3) * y[i + 1] + (s ** 3 - s ** 2) * h * slopes[i + 1])


def curve(x, y, what, noise=0.002):
    """Monotone curve through a table; a reversal within noise of a saturated end is taken as flat."""
    direction = 1 if y[-1] > y[0] else -1
    flat = list(y)
    for index in range(1, len(flat)):
        step = (flat[index] - flat[index - 1]) * direction
        if step < -noise * abs(flat[index - 1]):
            raise ModelError(f"{what} is not monotone: {[round(value, 3) for value in y]}")
        flat[index] = flat[index - 1] if step < 0 else flat[index]
    if flat[-1] == flat[0]:
        raise ModelError(f"{what} does not move: {[round(value, 3) for value in y]}")
    return {"x": list(x), "y": flat, "slope": monotone_slopes(x, flat)}


def line_knots(line, band):
    """Delay against control for one band: the tuning levels and both rails, in rising control."""
    entry = line["bands"][band]
    points = dict(zip(entry.get("vd", line["vd"]), entry["delay_ps"]))
    for side in ("slow", "fast"):
        points.setdefault(line["rails"][side], entry["rail_delay_ps"][side])
    controls = sorted(points)
    return controls, [points[control] for control in controls]


def ratio_at(controls, ratios, point):
    """Straight between the measured controls, held beyond them."""
    if point <= controls[0]:
        return ratios[0]
    if point >= controls[-1]:
        return ratios[-1]
    i = max(index for index in range(len(controls) - 1) if controls[index] <= point)
    return ratios[i] + (point - controls[i]) / (controls[i + 1] - controls[i]) * (ratios[i + 1] - ratios[i])


def moved_line(line, end):
    """The line's table at the conditions of end, each delay and ibias scaled by the ratio that end measures.

    The ratio is taken straight between the controls that end measures, and between its bands for a band that
    it leaves out."""
    ratios = {}
    for band in end["bands"]:
        table = curve(*line_knots(line, band), f"line band {band} delay")
        controls, delays = line_knots(end, band)
        ratios[band] = (controls, [delay / hermite(table["x"], table["y"], table["slope"], control)
                                   for control, delay in zip(controls, delays)])

    def ratio(band, control):
        if band in ratios:
            return ratio_at(*ratios[band], control)
        below = max(measured for measured in ratios if measured < band)
        above = min(measured for measured in ratios if measured > band)
        share = (band - below) / (above - below)
        return (1 - share) * ratio_at(*ratios[below], control) + share * ratio_at(*ratios[above], control)

    # a saturated end can come out slightly reversed where the ratio is interpolated, and is held flat
    moved = {**line, "temp": end["temp"], "vdd": end["vdd"], "bands": {}}
    for band in range(BANDS):
        controls, delays = line_knots(line, band)
        scaled = [delay * ratio(band, control) for control, delay in zip(controls, delays)]
        direction = 1 if scaled[-1] > scaled[0] else -1
        middle = len(scaled) // 2
        for index in range(middle + 1, len(scaled)):
            if (scaled[index] - scaled[index - 1]) * direction < 0:
                scaled[index] = scaled[index - 1]
        for index in range(middle - 1, -1, -1):
            if (scaled[index + 1] - scaled[index]) * direction < 0:
                scaled[index] = scaled[index + 1]
        table = dict(zip(controls, scaled))
        moved["bands"][band] = {"delay_ps": [table[control] for control in line["vd"]],
                                "rail_delay_ps": {side: table[line["rails"][side]] for side in ("slow", "fast")}}
    bias = curve(line["vd"], line["ibias_ua"], "ibias")
    currents = [current / hermite(bias["x"], bias["y"], bias["slope"], control)
                for control, current in zip(end["vd"], end["ibias_ua"])]
    moved["ibias_ua"] = [current * ratio_at(end["vd"], currents, control)
                         for control, current in zip(line["vd"], line["ibias_ua"])]
    return moved


def fit(line, pump, rc, window, drift=None):
    """Parameters of the model, name to list of numbers, from checked characterisations."""
    parameters = {}

    def put(name, table):
        for key, values in table.items():
            parameters[f"{name}.{key}"] = values

    for name, source in (("line", line), ("line_drift", drift or line)):
        for band in sorted(source["bands"]):
            put(f"{name}.{band}", curve(*line_knots(source, band), f"{name} band {band} delay"))
    put("bias", curve(line["vd"], line["ibias_ua"], "ibias"))
    put("bias_drift", curve((drift or line)["vd"], (drift or line)["ibias_ua"], "drift ibias"))
    parameters["pump.c_farad"] = [pump["c_farad"]]
    parameters["pump.trims"] = pump["trims"]
    for band, row in enumerate(pump["icp_over_ibias"]):
        parameters[f"pump.ratio.{band}"] = row
    parameters["pump.steer_period_ps"] = [period * 1e12 for period, _ in pump["steer"]]
    parameters["pump.steer_gain"] = [gain for _, gain in pump["steer"]]
    if not pump.get("lag"):
        raise ModelError("the pump has no lag table")
    parameters["pump.lag_period_ps"] = [period * 1e12 for period, _ in pump["lag"]]
    parameters["pump.lag_cycles"] = [cycles for _, cycles in pump["lag"]]
    for key in ("hold_v_per_ns", "sign"):
        parameters[f"pump.{key}"] = [pump[key]]

    # the pump bench moves tap4 by its offset and tap8 by twice that, so the line's error at the zero is double
    parameters["pump.zero_ps"] = [2 * pump["offset_ps"]]
    parameters["pump.force_v_per_ns"] = [pump["force_v_per_ns"]["slow"], pump["force_v_per_ns"]["fast"]]
    parameters["pump.rails"] = [pump["rails"]["slow"], pump["rails"]["fast"]]
    parameters["pump.vd_range"] = pump["vd_range"]
    parameters["window.early_ps"] = [window["early_ps"]]
    parameters["window.late_ps"] = [window["late_ps"]]
    parameters["rc.t_rc_ps"] = [rc["t_rc_ns"] * 1e3]
    return parameters


def unlagged(pump):
    """The pump's characterisation with no lag, for a search alone: the search's band, trim and lock control depend on
    the line, rc and window, not on the loop's gain or lag."""
    return {**pump, "lag": [(pump["steer"][0][0], 0.0)]}


def lagged(parameters, points):
    """The parameters with the steering gain and the lag of the open-loop step points, straight between them by
    period."""
    if not points:
        raise ModelError("no open-loop step point")
    ordered = sorted(points, key=lambda point: 1 / point["fref"])
    return {**parameters,
            "pump.steer_period_ps": [1e12 / point["fref"] for point in ordered],
            "pump.steer_gain": [point["steer"] for point in ordered],
            "pump.lag_period_ps": [1e12 / point["fref"] for point in ordered],
            "pump.lag_cycles": [point["lag"] for point in ordered]}


def write_parameters(parameters, path):
    lines = []
    for name, values in parameters.items():
        if re.search(r"\s", name) or not values:
            raise ModelError(f"parameter {name!r} cannot be written")
        lines.append(f"{name} {len(values)} " + " ".join(f"{number(value, name):.12g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


# measurement

def retention(deviations):
    """The dominant root of the lagged law fitted to a decay whose control and line start consistent, with the
    fitted gain and lag."""
    try:
        return lag.fit_law(deviations)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def fref_over_bw(r):
    if not 0 < r < 1:
        raise ModelError(f"retention {r} is not a decay")
    return 2 * math.pi / -math.log(r)


def law_gain(parameters, band, trim, vd):
    """4 Icp K_DL / C of the model's blocks at a band, trim and control, without the steering gain."""
    x, y, slopes = (parameters[f"line.{band}.{key}"] for key in ("x", "y", "slope"))
    k_dl = -(hermite(x, y, slopes, vd + 1e-6) - hermite(x, y, slopes, vd - 1e-6)) / 2e-6 * 1e-12
    ibias = hermite(parameters["bias.x"], parameters["bias.y"], parameters["bias.slope"], vd) * 1e-6
    ratio = ratio_at(parameters["pump.trims"], parameters[f"pump.ratio.{band}"], trim)
    gain = parameters["pump.sign"][0] * 4 * ibias * ratio * k_dl / parameters["pump.c_farad"][0]
    if not gain > 0:
        raise ModelError(f"band {band}, trim {trim}, vd {vd:+.4f} V: the blocks' law gives no loop gain ({gain:+.4g})")
    return gain


# model build and runs

def build(folder):
    """Verilates the model with the real logic into folder; returns the binary."""
    folder = Path(folder).resolve()
    output = folder / "verilated"
    try:
        logic = [ROOT / line.strip() for line in LOGIC_LIST.read_text().splitlines() if line.strip()]
    except OSError:
        raise ModelError(f"no logic file list {LOGIC_LIST}") from None
    missing = [str(path) for path in logic if not path.is_file()]
    if missing:
        raise ModelError(f"logic sources missing: {missing}")
    command = ["verilator", "--binary", "--timing", "--assert", "-Wall", "-Wno-fatal", "-Wno-UNOPTFLAT", "-Wno-ZERODLY",
               "-Wno-SYNCASYNCNET", "-Wno-DECLFILENAME",
               "--top-module", "bench", "--Mdir", str(output), "-o", "model",
               *map(str, logic), *(str(MODEL / f"{name}.sv") for name in SOURCES)]
    output.mkdir(parents=True, exist_ok=True)
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"verilator did not start: {error.strerror}") from None
    (output / "build.log").write_text(run.stdout + run.stderr)
    binary = output / "model"
    if run.returncode or not binary.is_file():
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
        raise ModelError(f"verilator failed ({run.returncode}), see {output / 'build.log'}\n{tail}")
    return binary


class Run:
    REFERENCE = ["cycle", "vd", "delay_ps", "error_deg", "early", "late", "force_slow", "force_fast", "lock", "drift"]
    LOGIC = ["cycle", "reference", "rst_n", "lock", "lock_lost", "cal_fail", "band", "trim", "force_slow",
             "force_fast", "rc_start", "rc_done", "early", "late", "odd_sel", "even_sel", "units", "strobe_ps", "vd",
             "error_deg"]

    def __init__(self, text, folder):
        self.folder = folder
        self.reference, self.logic, self.events, self.assertions = [], [], [], []
        finished = False
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if "%Fatal" in line or ("%Error" in line and "Assertion failed" not in line):
                raise ModelError(f"model run in {folder}: {line.strip()}")
            elif "Assertion failed" in line:
                self.assertions.append((self.logic[-1]["cycle"] + 1 if self.logic else 0, line.strip()))
            elif words[0] == "r":
                self.reference.append(self.record(self.REFERENCE, words[1:], line))
            elif words[0] == "l":
                self.logic.append(self.record(self.LOGIC, words[1:], line))
            elif words[0] in ("release", "write", "read", "until", "mark", "finish"):
                self.events.append(words)
                finished |= words[0] == "finish"
        if not finished:
            raise ModelError(f"model run in {folder} did not reach its end")

    def record(self, names, words, line):
        if len(words) != len(names):
            raise ModelError(f"unparsed model line: {line}")
        try:
            return {name: float(word) if "." in word or "e" in word else int(word) for name, word in zip(names, words)}
        except ValueError:
            raise ModelError(f"unparsed model line: {line}") from None

    def event(self, kind, *words):
        for event in self.events:
            if event[0] == kind and event[1:1 + len(words)] == list(words):
                return event
        raise ModelError(f"model run in {self.folder}: no {kind} {' '.join(words)} line")

    def read(self, name):
        return int(self.event("read", str(ADDRESS[name]))[2])


def simulate(binary, parameters, commands, name="run"):
    binary = Path(binary)
    runs = binary.parent.parent / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=runs))
    write_parameters(parameters, folder / "parameters.txt")
    (folder / "script.txt").write_text("\n".join(commands + ["finish"]) + "\n")
    try:
        run = subprocess.run([str(binary), f"+parameters={folder / 'parameters.txt'}",
                              f"+script={folder / 'script.txt'}", "+verilator+error+limit+1000000"],
                             cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"model {binary} did not start: {error.strerror}") from None
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise ModelError(f"model run in {folder} exited with {run.returncode}: "
                         + " ".join((run.stdout + run.stderr).splitlines()[-3:]))
    return Run(run.stdout + run.stderr, folder)


def cold_start(fref, limit=SEARCH_LIMIT, writes=(), mode=ENABLE):
    return ([f"fref {fref:.12g}", "trace 1", "reset 4", "preset 0", "run 2"]
            + [f"write {address} {data}" for address, data in writes]
            + [f"write {ADDRESS['mode']} {mode}", f"until lock 1 {limit}", "run 1", "read 13", "read 11"])


def outcome(run):
    """Band, trim and timing of a search: the band and trim at release, the lock flag's first reference cycle."""
    release = int(run.event("release")[2])
    released = [record for record in run.logic
                if record["rst_n"] and not record["force_slow"] and not record["force_fast"]]
    locked = [record for record in run.logic if record["lock"]]
    until = run.event("until", "lock", "1")
    result = {"band": released[0]["band"] if released else None,
              "trim": released[0]["trim"] if released else None,
              "rc_count": run.read("rc_count") if any(event[:2] == ["read", "13"] for event in run.events) else None,
              "cal_fail": any(record["cal_fail"] for record in run.logic),
              "lock_cycles": int(until[5]) - release if until[3] == "met" else None,
              "vd_lock": locked[0]["vd"] if locked else None,
              "assertions": run.assertions}
    return result


def search(binary, parameters, fref):
    """The model's band search with the real logic from reset at fref."""
    result = outcome(simulate(binary, parameters, cold_start(fref), "search"))
    if result["lock_cycles"] is None:
        raise ModelError(f"no lock at {fref / 1e9:.4f} GHz: band {result['band']}, cal_fail {result['cal_fail']}")
    return {key: result[key] for key in ("band", "trim", "rc_count", "lock_cycles", "vd_lock")}


def settle(binary, parameters, fref, band, trim, vd_start, cycles, lock_count=8):
    """End tap phase error, degrees, at each reference cycle from release in track start, and the lock cycle."""
    mode = ENABLE | TRACK_START | band << 2
    commands = [f"fref {fref:.12g}", "reset 4", "run 2", f"preset {vd_start:.9g}",
                f"write {ADDRESS['lock_count']} {lock_count}", f"write {ADDRESS['trim_override']} {trim}", "trace 2",
                f"write {ADDRESS['mode']} {mode}", f"run {math.ceil(cycles / 4) + 4}"]
    run = simulate(binary, parameters, commands, "settle")
    start = next((index for index, record in enumerate(run.reference)
                  if not record["force_slow"] and not record["force_fast"]), None)
    if start is None or len(run.reference) - start < cycles:
        raise ModelError(f"settle: {len(run.reference) - (start or 0)} released cycles, {cycles} asked for")
    records = run.reference[start:start + cycles]
    lock = next((index for index, record in enumerate(run.reference[start:]) if record["lock"]), None)
    return [record["error_deg"] for record in records], lock


def step_response(binary, parameters, fref, step_v=STEP_V, cycles=STEP_CYCLES):
    """Cold start at fref, then the end tap error after a control step, less the same run without it."""
    runs = []
    for kick in (step_v, 0.0):
        commands = cold_start(fref) + ["run 32", "trace 2", f"kick {kick:.9g}", f"run {cycles // 4 + 1}"]
        runs.append(simulate(binary, parameters, commands, "step"))
    stepped, quiet = runs
    result = outcome(stepped)
    if result["lock_cycles"] is None:
        raise ModelError(f"no lock at {fref / 1e9:.4f} GHz for the step: band {result['band']}")
    if len(stepped.reference) < cycles + 1 or len(quiet.reference) < cycles + 1:
        raise ModelError("step: too few traced cycles")
    deviations = [kicked["error_deg"] - still["error_deg"]
                  for kicked, still in zip(stepped.reference[1:cycles + 1], quiet.reference[1:cycles + 1])]
    found = retention(near_lock(deviations))
    result |= {"retention": found["retention"], "complex": found["complex"], "fitted_gain": found["gain"],
               "fitted_lag": found["lag"], "fref_over_bw": fref_over_bw(found["retention"])}
    return result


def near_lock(deviations, floor=NEAR_LOCK_FLOOR):
    """The part of a decay before it falls under floor of its largest deviation, where the model's rounding
    would take over the fit."""
    largest = max((abs(value) for value in deviations), default=0.0)
    if not largest > 0:
        raise ModelError("the step left no deviation")
    last = max(index for index, value in enumerate(deviations) if abs(value) >= floor * largest)
    return deviations[:last + 1]


def held_loop(folder, header, netlist, binary, parameters, fref, jobs=1):
    """Held gain and lag of the line, detectors and pump from the open-loop step bench at the band, trim and lock
    control that the model's search keeps at fref, and the steering gain that gives the model the held gain."""
    import open_loop
    found = search(binary, parameters, fref)
    band, trim, vd = int(found["band"]), int(found["trim"]), float(found["vd_lock"])
    try:
        step = open_loop.step(Path(folder), header, netlist, fref, band, trim, vd,
                              open_loop.line_common_mode(header), jobs)
    except MeasureError as error:
        raise ModelError(f"open-loop step at {fref / 1e9:g} GHz: {error}") from None
    point = {"fref": fref, "band": band, "trim": trim, "vd": vd, "gain": step["gain"], "lag": step["lag"],
             "lag_ns": step["lag"] / fref * 1e9, "sumlevel": step["sumlevel"],
             "steer": step["gain"] / law_gain(parameters, band, trim, vd)}
    print(f"open-loop step at {fref / 1e9:g} GHz, band {band}, trim {trim}, vd {vd:+.4f} V: held gain "
          f"{point['gain']:.4f}, lag {point['lag']:.3f} cycles ({point['lag_ns']:.3f} ns), steering gain "
          f"{point['steer']:.3f} of the law, summing nodes at {point['sumlevel']:g} vdd")
    return point


def kept_band(binary, parameters, fref):
    return outcome(simulate(binary, parameters, cold_start(fref), "scan"))["band"]


def shares(binary, parameters, low=OPERATING_HZ[0], high=OPERATING_HZ[1], points=SCAN_POINTS,
           resolution=SCAN_RESOLUTION_HZ, keep=kept_band):
    """Frequency ranges, ends included, at which the search keeps each band, within low to high."""
    grid = [low + (high - low) * index / (points - 1) for index in range(points)]
    bands = [keep(binary, parameters, fref) for fref in grid]
    ranges = {}
    start = grid[0]
    for index in range(len(grid) - 1):
        if bands[index] == bands[index + 1]:
            continue
        left, right = grid[index], grid[index + 1]
        while right - left > resolution:
            middle = (left + right) / 2
            if keep(binary, parameters, middle) == bands[index]:
                left = middle
            else:
                right = middle
        ranges.setdefault(bands[index], []).append((start, left))
        start = right
    ranges.setdefault(bands[-1], []).append((start, grid[-1]))
    return ranges


def drift_case(binary, parameters, fref, cycles=DRIFT_CYCLES):
    """Locks on the line's own table, drifts it to the drift table; lock held and the least control margin."""
    commands = cold_start(fref) + ["run 64", "mark drift", f"drift 0 1 {cycles}", "run 64"]
    run = simulate(binary, parameters, commands, "drift")
    result = outcome(run)
    if result["lock_cycles"] is None:
        raise ModelError(f"drift: no lock at {fref / 1e9:.4f} GHz before the drift")
    first = next(index for index, record in enumerate(run.logic) if record["lock"])
    after = run.logic[first:]
    low, high = parameters["pump.vd_range"]
    result["held"] = all(record["lock"] for record in after)
    result["margin_v"] = min(min(record["vd"] - low, high - record["vd"]) for record in after)
    result["vd_end"] = after[-1]["vd"]
    return result


# characterisation

def header_conditions(header):
    text = Path(header).read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not temp or not vdd:
        raise ModelError(f"{header}: no .temp or vdd")
    return float(temp.group(1)), float(vdd.group(1))


def block_bench(script, arguments, folder, header, netlist):
    """One characterise run of a block bench, one ngspice at a time, in its own folder; its JSON."""
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "characterisation.json"
    command = [sys.executable, str(ROOT / "benches" / "block" / script), "characterise", "--json", str(output),
               "--header", str(header), "--netlist", str(netlist), RUN_FOLDER[script], str(folder / "run"),
               "--jobs", "1", *arguments]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "bench.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
    if run.returncode:
        tail = " ".join((run.stdout + run.stderr).splitlines()[-3:])
        raise ModelError(f"{script} characterise failed ({run.returncode}), see {folder / 'bench.log'}: {tail}")
    return read_json(output, script)


def window_bench(folder, header, netlist, step="0.5p"):
    """Window edges from the clocked blocks' phase window deck, with the cells of the netlist, at a step of at
    most step."""
    import clocked
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / "block" / "clocked_window.sp").read_text().splitlines()
    body = [f".include {header}", f".include {netlist}"]

    # the deck's printed sweep is cut to its two ends to save eleven runs; only the bisected edges are used
    sweep = [index for index, line in enumerate(lines) if line.startswith("compose sweep values")]
    if len(sweep) != 1 or "let sweep = vector(13)" not in lines:
        raise ModelError("clocked_window.sp: no sweep to cut")
    lines[sweep[0]] = "compose sweep values (-20p) 20p"
    lines[lines.index("let sweep = vector(13)")] = "let sweep = vector(2)"
    runs = [index for index, line in enumerate(lines) if line.strip() == "tran 0.5p $&tstop"]
    if len(runs) != 1:
        raise ModelError("clocked_window.sp: no transient to step")
    lines[runs[0]] = lines[runs[0]].replace("0.5p", step)
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if include:
            stem = Path(include.group(1)).stem
            if stem in HIERARCHY:
                body.append(f".include {ROOT / 'analog' / (stem + '.sp')}")
            continue
        body.append(line)
    (folder / "window.sp").write_text("\n".join([lines[0]] + body) + "\n")
    run = subprocess.run(["ngspice", "-b", "window.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "window.log").write_text(log)
    found, problems = clocked.check(log, run.returncode, ["window_early_ps", "window_late_ps"])
    if problems:
        raise ModelError(f"window bench: {problems[0]}, see {folder / 'window.log'}")
    return {"early_ps": found["window_early_ps"], "late_ps": found["window_late_ps"]}


def characterise(folder, header, netlist, jobs=2, drift=False):
    """Every block characterisation at the header's corner, checked; with drift, the line at both ends too."""
    folder = Path(folder)
    temp, vdd = header_conditions(header)
    lines = {"line": ()}
    if drift:
        for end_temp, end_vdd in DRIFT_ENDS:
            if (end_temp, end_vdd) != (temp, vdd):
                lines[f"line_{end_temp:g}c_{end_vdd:g}v"] = ("--temp", f"{end_temp:g}", "--vdd", f"{end_vdd:g}",
                                                             f"--levels={DRIFT_LEVELS}", "--bands", DRIFT_BANDS)
    tasks = {name: (block_bench, "line.py", arguments, folder / name) for name, arguments in lines.items()}
    # the steering gain and the lag come from the open-loop step bench at both ends of the operating range
    tasks["pump"] = (block_bench, "pump.py", ("--fref", f"{OPERATING_HZ[1]:.6g}"), folder / "pump")
    tasks["rc"] = (block_bench, "rc.py", (), folder / "rc")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(function, script, arguments, path, header, netlist)
                   for name, (function, script, arguments, path) in tasks.items()}
        futures["window"] = pool.submit(window_bench, folder / "window", header, netlist)
        raw = {name: future.result() for name, future in futures.items()}
    data = {"line": check_line(raw["line"]), "pump": check_pump(raw["pump"]), "rc": check_rc(raw["rc"]),
            "window": check_window(raw["window"]), "ends": [], "raw": raw}
    if drift:
        for end_temp, end_vdd in DRIFT_ENDS:
            name = f"line_{end_temp:g}c_{end_vdd:g}v"
            data["ends"].append(moved_line(data["line"], check_line(raw[name], complete=False))
                                if name in raw else data["line"])
    return data


def merged_line(ends, inner, band):
    """The line of ends (every band at the rails and the ends of the tuning range) with the one band of inner
    (the levels between) added: that band and the bias at every level, the other bands at the ends alone."""
    if band not in inner["bands"] or band not in ends["bands"] or set(inner["vd"]) & set(ends["vd"]):
        raise ModelError(f"a line run lacks band {band}, or the inner run repeats a level of the ends")
    points = sorted(zip(ends["vd"] + inner["vd"], ends["ibias_ua"] + inner["ibias_ua"]))
    line = dict(ends, vd=[vd for vd, _ in points], ibias_ua=[ibias for _, ibias in points], bands=dict(ends["bands"]))
    delays = sorted(zip(ends["vd"] + inner["vd"], ends["bands"][band]["delay_ps"] + inner["bands"][band]["delay_ps"]))
    line["bands"][band] = {"vd": [vd for vd, _ in delays], "delay_ps": [delay for _, delay in delays],
                           "rail_delay_ps": inner["bands"][band]["rail_delay_ps"]}
    return line


def characterise_kept(folder, header, netlist, fref, keep, jobs=2):
    """Model parameters for one reference, and the band that keep (parameters to band) chooses with them.

    The bands run from the fastest, at the rails and the two ends of the tuning range, until the one after the
    first band whose slow rail is late by SEARCH_MARGIN_PS, past which the search never goes; only the band that
    the search keeps runs at the levels between, KEPT_DIVISIONS of the range apart, which set the loop's gain near
    lock. A search that keeps another band once that band is whole takes that band's levels too."""
    folder = Path(folder)
    levels = [float(level) for level in line_levels()]
    ends = levels[:1] + levels[-1:]
    inner = [round(ends[0] + (ends[1] - ends[0]) * step / KEPT_DIVISIONS, 6) + 0.0 for step in range(1, KEPT_DIVISIONS)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {"line": pool.submit(searched_bands, folder, header, netlist, fref, ends),
                   "pump": pool.submit(block_bench, "pump.py", ("--fref", f"{fref:.6g}"), folder / "pump", header,
                                       netlist),
                   "rc": pool.submit(block_bench, "rc.py", (), folder / "rc", header, netlist),
                   "window": pool.submit(window_bench, folder / "window", header, netlist, KEPT_WINDOW_STEP)}
        raw = {name: future.result() for name, future in futures.items()}
    first = raw["line"]
    pump, rc, window = check_pump(raw["pump"]), check_rc(raw["rc"]), check_window(raw["window"])
    pump = unlagged(pump)
    band = keep(fit(first, pump, rc, window))
    tried = []
    while band not in tried:
        tried.append(band)
        arguments = (f"--levels={','.join(f'{level:g}' for level in inner)}", "--bands", str(band))
        more = check_line(block_bench("line.py", arguments, folder / f"line_band{band}", header, netlist),
                          wanted=[band])
        parameters = fit(merged_line(first, more, band), pump, rc, window)
        kept = keep(parameters)
        if kept == band:
            return parameters, band
        band = kept
    raise ModelError(f"the search moves between bands {tried} as their levels are added")


def searched_bands(folder, header, netlist, fref, ends, group=2):
    """The line at the rails and the ends, from band 0 in groups, up to the band after the first whose slow rail
    is late, as one checked line."""
    half_ps = 0.5e12 / fref
    arguments = f"--levels={','.join(f'{level:g}' for level in ends)}"
    line = None
    for start in range(0, BANDS, group):
        bands = ",".join(str(band) for band in range(start, min(BANDS, start + group)))
        raw = block_bench("line.py", (arguments, "--bands", bands), folder / f"line_ends_{start}", header, netlist)
        part = check_line(raw, wanted=list(range(start, min(BANDS, start + group))))
        if line is None:
            line = part
        else:
            if part["vd"] != line["vd"]:
                raise ModelError("the line's groups ran at different levels")
            line["bands"].update(part["bands"])
        late = [band for band, entry in sorted(line["bands"].items())
                if entry["rail_delay_ps"]["slow"] > half_ps + SEARCH_MARGIN_PS]
        if late and late[0] + 1 < len(line["bands"]):
            break
    return line


def line_levels():
    import line
    return line.LEVELS


# the command bench

def local_inputs(folder, corner_name):
    import corner as corners
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner_name))
    corners.spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    leaves = sorted(path for path in (ROOT / "analog").glob("*.sp") if path.stem not in HIERARCHY)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in leaves) + "\n")
    return header, netlist


def bandwidth_figures(binary, parameters, problems):
    ranges = shares(binary, parameters)
    values = []
    for band in range(BANDS):
        if band not in ranges:
            print(f"band {band}: not kept anywhere in {OPERATING_HZ[0] / 1e9:g} to {OPERATING_HZ[1] / 1e9:g} GHz")
    if None in ranges:
        for low, high in ranges[None]:
            problems.append(f"no band kept from {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    for band in sorted(key for key in ranges if key is not None):
        for low, high in ranges[band]:
            for end, fref in (("low", low), ("high", high)):
                try:
                    result = step_response(binary, parameters, fref)
                except ModelError as error:
                    problems.append(f"band {band} {end} end {fref / 1e9:.4f} GHz: {error}")
                    continue
                if result["band"] != band:
                    problems.append(f"band {band} {end} end {fref / 1e9:.4f} GHz: "
                                    f"the step run kept band {result['band']}")
                    continue
                at_shares = []
                for share in LAG_SHARES:
                    try:
                        moved = step_response(binary, {**parameters, "pump.lag_scale": [share]}, fref)
                        at_shares.append(f"{1 - moved['retention']:.4f}")
                    except ModelError as error:
                        at_shares.append(f"none ({error})")
                print(f"band {band} {end} end of {low / 1e9:.4f} to {high / 1e9:.4f} GHz at {fref / 1e9:.4f} GHz: "
                      f"trim {result['trim']}, rc_count {result['rc_count']}, vd {result['vd_lock']:+.4f} V, "
                      f"retention {result['retention']:.4f}{' (complex)' if result['complex'] else ''}, fitted gain "
                      f"{result['fitted_gain']:.4f} and lag {result['fitted_lag']:.3f} cycles, 1 - r "
                      f"{1 - result['retention']:.4f}, at " + " and ".join(f"{share:g}" for share in LAG_SHARES)
                      + " of the lag " + " and ".join(at_shares))
                print(f"fref_over_bw = {result['fref_over_bw']:.3f}")
                values.append(result["fref_over_bw"])
    return values


def lock_figures(binary, parameters, problems):
    for fref in OPERATING_HZ:
        result = outcome(simulate(binary, parameters, cold_start(fref), "lock_time"))
        if result["lock_cycles"] is None:
            problems.append(f"no lock at {fref / 1e9:g} GHz from reset (band {result['band']}, "
                            f"cal_fail {result['cal_fail']})")
            continue
        print(f"cold start at {fref / 1e9:g} GHz: band {result['band']}, trim {result['trim']}, "
              f"rc_count {result['rc_count']}, vd {result['vd_lock']:+.4f} V")
        print(f"lock_cycles = {result['lock_cycles']}")


def drift_figures(binary, data, points, problems):
    held, margins = True, []
    for first, second in ((0, 1), (1, 0)):
        start, end = data["ends"][first], data["ends"][second]
        parameters = lagged(fit(start, unlagged(data["pump"]), data["rc"], data["window"], drift=end), points)
        for fref in OPERATING_HZ:
            label = (f"drift from {start['temp']:g} C, {start['vdd']:g} V to {end['temp']:g} C, {end['vdd']:g} V "
                     f"at {fref / 1e9:g} GHz")
            try:
                result = drift_case(binary, parameters, fref)
            except ModelError as error:
                problems.append(f"{label}: {error}")
                held = False
                continue
            held &= result["held"]
            margins.append(result["margin_v"])
            print(f"{label}: band {result['band']}, vd {result['vd_lock']:+.4f} to {result['vd_end']:+.4f} V, "
                  f"lock {'held' if result['held'] else 'lost'}, margin {result['margin_v']:.4f} V")
    print(f"drift_lock = {1 if held else 0}")
    if margins:
        print(f"drift_margin_v = {min(margins):.4f}")
    else:
        problems.append("no drift case ran")


def write_trim_inputs(folder, data, points):
    """The trim table's inputs at this corner: the line, pump and rc characterisations, the window's edge and the
    open-loop step points."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    note = "written by benches/model.py --trim-inputs from the block benches of one run (schematic)"
    for name in ("line", "pump", "rc"):
        (folder / f"{name}.json").write_text(json.dumps({"about": note, **data["raw"][name]}, indent=1) + "\n")
    edge = (abs(data["window"]["early_ps"]) + abs(data["window"]["late_ps"])) / 2
    (folder / "window.txt").write_text(f"{edge:.4f}\n")
    steps = [{key: point[key] for key in ("fref", "band", "trim", "vd", "gain", "lag")} for point in points]
    (folder / "step.json").write_text(json.dumps({"about": note, "points": steps}, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--trim-inputs", help="write the trim table's inputs of this corner into this folder")
    # two ngspice runs at a time, under signoff too, since its last rows and its faults leave cores idle
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    problems = []
    try:
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        else:
            import corner as corners
            name = corners.ALIASES.get(args.corner, args.corner)
            folder = Path(args.out or ROOT / "build" / "model" / name).resolve()
            header, netlist = local_inputs(folder, name)
        data = characterise(folder / "blocks", header, netlist, args.jobs, drift=True)
        guess = number(field(data["raw"]["pump"], "sum_guess", "pump"), "pump sum_guess", 1, 3)
        print(f"pump_sum_guess = {int(guess)}")
        for band in range(BANDS):
            delays = data["line"]["bands"][band]["delay_ps"]
            print(f"line band {band}: {min(delays):.1f} to {max(delays):.1f} ps over the tuning levels")
        binary = build(folder)
        searched = fit(data["line"], unlagged(data["pump"]), data["rc"], data["window"])
        points = [held_loop(folder / "held" / f"{fref / 1e9:g}g", header, netlist, binary, searched, fref, args.jobs)
                  for fref in OPERATING_HZ]
        parameters = lagged(searched, points)
        if args.trim_inputs:
            write_trim_inputs(args.trim_inputs, data, points)
        bandwidth_figures(binary, parameters, problems)
        lock_figures(binary, parameters, problems)
        drift_figures(binary, data, points, problems)
    except ModelError as error:
        problems.append(str(error))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    for problem in problems:
        print(f"model.py: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
