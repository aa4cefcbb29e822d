#!/usr/bin/env python3
"""Delay line bench: line delay against control for every band with the strobe's tap loads, and the bias."""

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
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

from measure import MeasureError, read_waves  # noqa: E402
from measure.timing import differential_crossings  # noqa: E402

DECK = HERE / "line.sp"
VI_DECK = HERE / "line_vi.sp"
LEAVES = ["delay_cell", "band_buffer", "bias_vi", "xor_detector", "cml_to_cmos", "mux2", "edge_shaper"]
HIERARCHY = ["delay_line", "mux_tree"]
BANDS = tuple(range(6))
LEVELS = tuple(round(-0.35 + 0.7 * step / 6, 6) + 0.0 for step in range(7))
RAILS = {"slow": -0.5, "fast": 0.5}
TAPS = [f"tap{tap}" for tap in range(9)]
WAVES = ["clk_p", "clk_n"] + [f"{tap}{side}" for tap in TAPS for side in "pn"]
VI_FIELDS = ["vd", "tail", "ibias", "vbn", "vbp", "low", "high"]
GAIN_STEP = 0.01

# line delay at vd = 0 at tt, which sets the clock period, the time step and the first run length of a band
NOMINAL_PS = (75.0, 96.0, 126.0, 166.0, 219.0, 289.0)
RECEIVER_SHARE = 0.12
STEP_LIMIT = 2e-12
FAILURE_MARKS = ("no convergence", "timestep too small", "simulation(s) aborted", "doanalyses", "error")


class ShortRun(MeasureError):
    pass


class StepFailure(MeasureError):
    pass


@dataclass
class Setup:
    header: str
    netlist: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)


# corner and cells

def header_values(text):
    values, temp = {}, None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".temp"):
            parts = stripped.split()
            if len(parts) != 2:
                raise MeasureError(f"unparsed header line: {line}")
            temp = float(parts[1])
        elif stripped.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", stripped[6:]):
                values[name] = float(value)
    if temp is None or "vdd" not in values:
        raise MeasureError("the header gives no .temp or no vdd")
    for name in ("res_scale", "cap_scale", "wire_scale"):
        if name not in values:
            raise MeasureError(f"the header gives no {name}")
    return temp, values


def override(text, temp=None, vdd=None, params=()):
    """Header text with the temperature, supply and parameters replaced; each must be set exactly once."""
    settings = dict(params)
    if vdd is not None:
        settings["vdd"] = vdd
    for name, value in settings.items():
        text, count = re.subn(rf"(^\.param\b[^\n]*?\b{name}\s*=\s*)[-+0-9.eE]+", rf"\g<1>{value:g}", text,
                              flags=re.M | re.I)
        if count != 1:
            raise MeasureError(f"the header sets {name} {count} times")
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.M | re.I)
        if count != 1:
            raise MeasureError(f"the header sets .temp {count} times")
    return text


def make_setup(header=None, netlist=None, corner="tt", settings=(), temp=None, vdd=None):
    params = {}
    for item in settings:
        name, equals, value = item.partition("=")
        if not equals:
            raise MeasureError(f"parameter override {item!r} is not name=value")
        params[name] = float(value)
    if header:
        text = Path(header).read_text()
    else:
        import corner as corners
        text = corners.header(corner)
    text = override(text, temp, vdd, params)
    temperature, values = header_values(text)
    cells = [Path(netlist).resolve()] if netlist else [ROOT / "analog" / f"{leaf}.sp" for leaf in LEAVES]
    cells += [ROOT / "analog" / f"{name}.sp" for name in HIERARCHY]
    return Setup(text, "".join(f".include {path}\n" for path in cells), values["vdd"], temperature, values)


def simulate(setup, folder, deck, stimulus, done):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(setup.header)
    (folder / "netlist.spice").write_text(setup.netlist)
    (folder / "stimulus.spice").write_text(stimulus)
    (folder / "deck.sp").write_text(deck.read_text())
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        import corner as corners
        corners.spiceinit(folder)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)

    # each level's run is paused by its stop condition, which ngspice reports as a request, and a measure that
    # finds no crossing leaves the level's own waves to show it
    failed = [line.strip() for line in log.splitlines()
              if any(mark in line.lower() for mark in FAILURE_MARKS)
              and "pause requested" not in line.lower() and "measure" not in line.lower()]
    if any("timestep too small" in line.lower() for line in failed):
        raise StepFailure(f"ngspice reported {failed[0]!r}, see {folder / 'ngspice.log'}")
    if failed:
        raise MeasureError(f"ngspice reported {failed[0]!r}, see {folder / 'ngspice.log'}")
    if run.returncode or done not in run.stdout.splitlines():
        raise MeasureError(f"ngspice did not finish, no '{done}' in its output, see {folder / 'ngspice.log'}")
    return run.stdout


# operating point guess

def parse_operating_point(text):
    nodes = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name or " " in name:
            raise MeasureError(f"unparsed operating point line: {line}")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"unparsed operating point line: {line}") from None
        if not math.isfinite(number):
            raise MeasureError(f"operating point value out of range: {line}")
        if "#" not in name and not name.startswith("@"):
            nodes[name] = number
    if len(nodes) < 20:
        raise MeasureError(f"{len(nodes)} nodes in the operating point")
    return nodes


def nodeset_text(setup, folder):
    """Node voltages of band 0 at vd = 0, as nodesets from which every later operating point converges directly."""
    stimulus = stimulus_head(setup, 0, 2 * NOMINAL_PS[0] * 1e-12, 0.0)
    stimulus += ".control\nop\nprint all > operating_point.txt\necho \"operating point done\"\n.endc\n"
    simulate(setup, folder, DECK, stimulus, "operating point done")
    nodes = parse_operating_point((Path(folder) / "operating_point.txt").read_text())
    # the band bus and its buffers take their levels from each band's bits (band_nodesets)
    return "".join(f".nodeset v({name})={value:.6g}\n" for name, value in nodes.items()
                   if not re.search(r"\.x?bb\d", name))


def band_nodesets(setup, band):
    """The band bus and its buffers' middle nodes at the band's logic levels."""
    lines = []
    for bit in range(1, 6):
        high = setup.vdd if bit <= band else 0.0
        lines.append(f".nodeset v(xline.bb{bit})={high:.6g} v(xline.xbb{bit}.mid)={setup.vdd - high:.6g}\n")
    return "".join(lines)


# bias

def run_vi(setup, folder, levels):
    points = " ".join(f"{level:g}" for level in levels)
    half = setup.vdd / 2
    stimulus = (f".param vcm={half:.6f}\n.control\nforeach vd {points}\n"
                f"  alter vcp dc = {half:.6f}+$vd/2\n  alter vcn dc = {half:.6f}-$vd/2\n  op\n"
                "  let tail = -i(vdd_cell)\n  let pump = i(vpump)\n"
                "  echo \"point vd $vd tail $&tail ibias $&pump vbn $&v(vbn) vbp $&v(vbp) low $&v(outn) high $&v(outp)\"\n"
                "end\necho \"line vi bench done\"\n.endc\n")
    return parse_vi(simulate(setup, folder, VI_DECK, stimulus, "line vi bench done"), levels)


def parse_vi(text, levels):
    points = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()[1:]
        if fields[0::2] != VI_FIELDS:
            raise MeasureError(f"unparsed line: {line}")
        try:
            values = {name: float(value) for name, value in zip(fields[0::2], fields[1::2])}
        except ValueError:
            raise MeasureError(f"unparsed line: {line}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise MeasureError(f"value out of range: {line}")
        points.append(values)
    if [round(point["vd"], 6) for point in points] != [round(level, 6) for level in levels]:
        raise MeasureError(f"{len(points)} control points, expected {len(levels)} at {list(levels)}")
    return points


def transconductance(points, step=GAIN_STEP):
    """Tail current gain at vd = 0 in uA/V, from the points at -step and +step."""
    found = {round(point["vd"], 6): point["tail"] for point in points}
    if round(-step, 6) not in found or round(step, 6) not in found:
        raise MeasureError(f"no control points at +-{step} V")
    return (found[round(step, 6)] - found[round(-step, 6)]) / (2 * step) * 1e6


# line runs

def stimulus_head(setup, band, period, vd, single=False):
    """Clock and control; a single edge holds the clock high for far longer than any run."""
    bits = " ".join(f"band{bit}={1 if bit <= band else 0}" for bit in range(1, 6))
    high = 1e-6 if single else period / 2 - 0.06 * period
    return (f".param tclk={period:.6e} tedge={0.06 * period:.6e} thigh={high:.6e}\n"
            f".param vcm={setup.vdd / 2:.6f} vd={vd:.6f} {bits}\n")


def corner_factor(setup):
    """Delay of the corner against tt, from the ideal passives that mostly set it."""
    wire = 1 + 0.35 * (setup.params["wire_scale"] - 1)
    return setup.params["res_scale"] * setup.params["cap_scale"] * wire


def arrivals(setup, band, levels, tails):
    """Estimated time from zero to the edge at tap8 for each level; the delay goes nearly as the tail to -0.87."""
    middle = tails[min(range(len(levels)), key=lambda index: abs(levels[index]))]
    nominal = NOMINAL_PS[band] * corner_factor(setup) * 1e-12
    return [(1 + RECEIVER_SHARE) * nominal * (middle / tail) ** 0.87 for tail in tails]


def band_stimulus(setup, band, period, runs, nodeset, estimates, adapt=True):
    """Each run from its own operating point: one clock edge, until it reaches tap8 or the run's limit.

    A run's step is its share of the estimated delay, scaled by how far the last arrival at tap8 stood from
    its own estimate, so a poor estimate of the corner costs at most the first run a short step.
    """
    text = stimulus_head(setup, band, period, runs[0][1], single=True) + nodeset + band_nodesets(setup, band)
    control = [".control", "option gminsteps=0", "option srcsteps=0", "set wr_singlescale", "let scale = 1"]
    for index, level, step, limit in runs:
        control += [f"let step = {step:.6e} * scale",
                    f"if step > {STEP_LIMIT:.3e}",
                    f"  let step = {STEP_LIMIT:.3e}",
                    "end",
                    "delete all",
                    f"alter vcp dc = {setup.vdd / 2 + level / 2:.6f}",
                    f"alter vcn dc = {setup.vdd / 2 - level / 2:.6f}",
                    "stop when v(tap8p) > v(tap8n)",
                    f"tran $&step {limit:.6e}",
                    f"wrdata level{index}.out " + " ".join(f"v({name})" for name in WAVES),
                    f"echo \"level {index} done at step $&step\"",
                    "let arrival = -1",
                    "meas tran arrival when v(tap8p)=v(tap8n) rise=1",
                    "if arrival > 0",
                    f"  let scale = arrival / {estimates[index]:.6e}" if adapt else "  let scale = 1",
                    "end"]
    control += ["rusage all", "echo \"line bench done\"", ".endc"]
    return text + "\n".join(control) + "\n"


def steps_taken(log):
    steps = {}
    for match in re.finditer(r"^level (\d+) done at step (\S+)\s*$", log, re.M):
        try:
            steps[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unparsed step in {match.group(0)!r}") from None
    return steps


def level_stimulus(setup, band, level, period, step, stop, nodeset):
    text = stimulus_head(setup, band, period, level) + nodeset + band_nodesets(setup, band)
    control = [".control", "option gminsteps=0", "option srcsteps=0", "set wr_singlescale",
               f"tran {step:.4e} {stop:.6e}",
               "wrdata level0.out " + " ".join(f"v({name})" for name in WAVES),
               "echo \"level 0 done\"", ".endc"]
    return text + "\n".join(control) + "\n"


def edge_chain(time, traces):
    """First rising clock crossing, then the first rising crossing of each tap after that of the tap before."""
    clock = differential_crossings(time, traces["clk_p"], traces["clk_n"], "rise")
    if len(clock) == 0:
        raise MeasureError("no rising clock edge")
    chain = [float(clock[0])]
    for tap in TAPS:
        edges = differential_crossings(time, traces[f"{tap}p"], traces[f"{tap}n"], "rise")
        later = [value for value in edges if value > chain[-1]]
        if not later:
            raise ShortRun(f"no rising edge at {tap} after {chain[-1] * 1e12:.1f} ps")
        chain.append(float(later[0]))
    return chain


def chain_figures(chain):
    steps = [(later - earlier) * 1e12 for earlier, later in zip(chain, chain[1:])]
    return {"receiver_ps": steps[0], "delay_ps": (chain[-1] - chain[1]) * 1e12, "steps_ps": steps[1:]}


def read_level(path):
    waves = read_waves(path, WAVES, single_scale=True)
    return chain_figures(edge_chain(waves.time, {name: waves[name] for name in WAVES}))


def band_period(setup, band):
    return 2 * NOMINAL_PS[band] * corner_factor(setup) * 1e-12


def run_band(setup, folder, band, levels, tails, nodeset):
    """Delay, receiver delay and stage delays of one band at each level, in the order given.

    Each level runs at a step of at most 1/200 of the reference period that it would lock, twice its line
    delay, and at most STEP_LIMIT. The step comes from an estimate and is checked against the delay measured;
    a level whose step was too long, that ngspice could not step through or that had not reached tap8 by its
    limit is run again.
    """
    folder = Path(folder)
    period = band_period(setup, band)
    estimates = arrivals(setup, band, levels, tails)
    shares = [estimate / (1 + RECEIVER_SHARE) / 100 for estimate in estimates]
    runs = [(index, level, (0.8 if index == 0 else 0.92) * share, 3 * estimate)
            for index, (level, share, estimate) in enumerate(zip(levels, shares, estimates))]
    results = {}
    for attempt in range(3):
        place = folder if attempt == 0 else folder / f"again{attempt}"
        for index, *_ in runs:
            (place / f"level{index}.out").unlink(missing_ok=True)
        try:
            log = simulate(setup, place, DECK, band_stimulus(setup, band, period, runs, nodeset, estimates, attempt == 0),
                           "line bench done")
        except StepFailure:
            log = (place / "ngspice.log").read_text()
        taken = steps_taken(log)
        again = []
        for index, level, step, limit in runs:
            used = taken.get(index, step)
            try:
                figures = read_level(place / f"level{index}.out")
            except ShortRun:
                again.append((index, level, used / 2, 2 * limit))
                continue
            except MeasureError:
                again.append((index, level, used / 2, limit))
                continue
            longest = figures["delay_ps"] * 1e-12 / 100
            if used > longest * (1 + 1e-6):
                again.append((index, level, 0.9 * longest, limit))
                continue
            results[index] = figures | {"step_ps": used * 1e12}
        if not again:
            return [results[index] for index in range(len(levels))]
        runs = again
    raise MeasureError(f"band {band}: levels {[run[1] for run in runs]} did not run, see {folder}")


def characterise(setup, folder, bands=BANDS, levels=LEVELS, rails=None, jobs=2):
    """Line delay for each band at each level and at the two force rails, and the tail current copy."""
    rails = dict(RAILS if rails is None else rails)
    folder = Path(folder)
    ordered = [rails["slow"]] + sorted(levels) + [rails["fast"]]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise MeasureError(f"rails and levels do not rise: {ordered}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    vi = run_vi(setup, folder / "vi", ordered + [-GAIN_STEP, GAIN_STEP])
    tails = [point["tail"] for point in vi[:len(ordered)]]
    if any(later <= earlier for earlier, later in zip(tails, tails[1:])):
        raise MeasureError(f"tail current does not rise with vd: {tails}")
    nodeset = nodeset_text(setup, folder / "operating_point")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {band: pool.submit(run_band, setup, folder / f"band{band}", band, ordered, tails, nodeset)
                   for band in bands}
        rows = {band: future.result() for band, future in futures.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    inner = slice(1, len(ordered) - 1)
    result = {"vdd": setup.vdd, "temp": setup.temp, "vd": ordered[inner], "rails": rails, "bands": [],
              "ibias_ua": [point["ibias"] * 1e6 for point in vi[inner]],
              "tail_ua": [point["tail"] * 1e6 for point in vi[inner]],
              "gvi_ua_per_v": transconductance(vi),
              "params": {name: setup.params[name] for name in ("res_scale", "cap_scale", "wire_scale")}}
    for band in bands:
        measured = rows[band]
        result["bands"].append({"band": band,
                                "delay_ps": [row["delay_ps"] for row in measured[inner]],
                                "receiver_ps": [row["receiver_ps"] for row in measured[inner]],
                                "rail_delay_ps": {"slow": measured[0]["delay_ps"], "fast": measured[-1]["delay_ps"]},
                                "steps_ps": [row["steps_ps"] for row in measured[inner]]})
    result["cpu_seconds"] = round((after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), 1)
    return result


# line at a fixed reference

def run_taps(setup, folder, band, vd, fref, cycles=4):
    """Receiver and stage delays of the rising edge launched cycles periods in, with the clock running at fref."""
    period = 1 / fref
    step = min(period / 200, STEP_LIMIT)
    nominal = NOMINAL_PS[band] * corner_factor(setup) * 1e-12
    stop = cycles * period + 1.6 * (1 + RECEIVER_SHARE) * max(nominal, period / 2)
    folder = Path(folder)
    nodeset = nodeset_text(setup, folder / "operating_point")
    simulate(setup, folder, DECK, level_stimulus(setup, band, vd, period, step, stop, nodeset), "level 0 done")
    waves = read_waves(folder / "level0.out", WAVES, single_scale=True)
    traces = {name: waves[name] for name in WAVES}
    clock = differential_crossings(waves.time, traces["clk_p"], traces["clk_n"], "rise")
    if len(clock) <= cycles:
        raise MeasureError(f"{len(clock)} rising clock edges, {cycles + 1} needed")
    keep = waves.time >= clock[cycles] - period / 4
    chain = edge_chain(waves.time[keep], {name: values[keep] for name, values in traces.items()})
    return chain_figures(chain)


# self-test

def self_test():
    import numpy as np
    failures, count = [], [0]

    def check(name, condition):
        count[0] += 1
        if not condition:
            failures.append(name)

    def raises(function, *arguments, kind=MeasureError):
        try:
            function(*arguments)
        except kind:
            return True
        return False

    # a chain of taps, each 12 ps after the one before, behind a 9 ps receiver
    time = np.arange(0, 400e-12, 0.5e-12)

    def edge(at):
        return np.clip((time - at) / 20e-12, -1, 1)

    traces = {"clk_p": edge(30e-12), "clk_n": -edge(30e-12)}
    for tap in range(9):
        traces[f"tap{tap}p"] = 0.15 * edge(39e-12 + 12e-12 * tap)
        traces[f"tap{tap}n"] = -0.15 * edge(39e-12 + 12e-12 * tap)
    figures = chain_figures(edge_chain(time, traces))
    check("receiver delay of a known chain", abs(figures["receiver_ps"] - 9) < 0.01)
    check("line delay of a known chain", abs(figures["delay_ps"] - 96) < 0.01)
    check("stage delays of a known chain", all(abs(step - 12) < 0.01 for step in figures["steps_ps"]))
    swapped = dict(traces, tap5p=traces["tap5n"], tap5n=traces["tap5p"])
    check("a swapped tap has no rising edge in order", raises(edge_chain, time, swapped, kind=ShortRun))
    late = dict(traces, tap8p=0.15 * edge(500e-12), tap8n=-0.15 * edge(500e-12))
    check("a run cut before tap8 is short", raises(edge_chain, time, late, kind=ShortRun))
    check("no clock edge fails", raises(edge_chain, time, dict(traces, clk_p=-traces["clk_p"],
                                                                clk_n=-traces["clk_n"])))

    header = ".include models\n.temp 25\n.param vdd=0.7\n.param res_scale=1.2 cap_scale=0.8\n.param wire_scale=1.0\n"
    temp, values = header_values(header)
    check("header values", temp == 25 and values["vdd"] == 0.7 and values["cap_scale"] == 0.8)
    changed = header_values(override(header, temp=-40, vdd=0.665, params={"wire_scale": 2}))
    check("header override", changed[0] == -40 and changed[1]["vdd"] == 0.665 and changed[1]["wire_scale"] == 2)
    check("missing vdd fails", raises(header_values, header.replace(".param vdd=0.7\n", "")))
    check("override of a missing parameter fails", raises(override, header, None, None, {"nokit_scale": 1}))

    levels = [-0.5, -0.01, 0.01, 0.5]
    good = "\n".join(f"point vd {level:g} tail {1e-4 + level * 2e-4:.6e} ibias 1e-4 vbn 0.4 vbp 0.35 low 0.4 high 0.7"
                     for level in levels)
    points = parse_vi(good, levels)
    check("known vi table", len(points) == 4 and points[1]["vd"] == -0.01)
    check("transconductance of a known table", abs(transconductance(points) - 200) < 1e-6)
    check("transconductance sign", transconductance(list(reversed(points))) > 0)
    check("short vi table fails", raises(parse_vi, good.rsplit("\n", 1)[0], levels))
    check("garbled vi line fails", raises(parse_vi, good.replace("tail 0", "tail x", 1), levels))
    check("renamed vi field fails", raises(parse_vi, good.replace("ibias", "icp", 1), levels))

    listing = "\n".join(f"xline.n{index} = {0.1 * index:.4e}" for index in range(30)) + "\nvdd#branch = -1e-3\n"
    nodes = parse_operating_point(listing)
    check("operating point nodes", len(nodes) == 30 and abs(nodes["xline.n3"] - 0.3) < 1e-12)
    check("garbled operating point fails", raises(parse_operating_point, listing.replace("= 1", "= x1", 1)))
    check("empty operating point fails", raises(parse_operating_point, ""))

    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "level0.out"
        check("missing waves fail", raises(read_level, path))
        path.write_text("0 " + " ".join(["0.5"] * len(WAVES)) + "\n1e-12 nan\n")
        check("garbled waves fail", raises(read_level, path))

    for name in failures:
        print(f"self-test failed: {name}")
    print(f"self-test: {count[0] - len(failures)} of {count[0]} passed")
    return not failures


# command line

def plot(data, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for entry in data["bands"]:
        axis.plot(data["vd"], entry["delay_ps"], marker="o", markersize=3, label=f"band {entry['band']}")
    for delay, label in ((156.25, "3.2 GHz"), (312.5, "1.6 GHz")):
        axis.axhline(delay, color="grey", linewidth=0.6, linestyle="--")
        axis.text(data["vd"][0], delay, label, fontsize=7, va="bottom", ha="left")
    axis.set_xlabel("vd = vcp - vcn (V)")
    axis.set_ylabel("line delay tap0 to tap8 (ps)")
    axis.set_yscale("log")
    axis.set_yticks([50, 75, 100, 150, 200, 300, 400, 600])
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["characterise", "vi", "taps", "plot", "self-test"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, name=value")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--bands", default=",".join(str(band) for band in BANDS))
    parser.add_argument("--levels", help="control levels, comma separated")
    parser.add_argument("--band", type=int, help="band of the taps run")
    parser.add_argument("--vd", type=float, default=0.0, help="control of the taps run")
    parser.add_argument("--fref", type=float, default=3.2e9, help="reference of the taps run")
    parser.add_argument("--run", help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--json", help="write the results here")
    parser.add_argument("--plot", help="write the tuning plot here")
    args = parser.parse_args()

    if args.mode == "self-test":
        sys.exit(0 if self_test() else 1)
    try:
        if args.mode == "plot":
            if not args.json or not args.plot:
                raise MeasureError("plot needs --json and --plot")
            data = json.loads(Path(args.json).read_text())
            plot(data, args.plot, f"line.py characterise, {data['vdd']:g} V, {data['temp']:g} C, schematic")
            return
        setup = make_setup(args.header, args.netlist, args.corner, args.set, args.temp, args.vdd)
        folder = Path(args.run or tempfile.mkdtemp(prefix=f"line_{args.mode}_"))
        levels = [float(level) for level in args.levels.split(",")] if args.levels else list(LEVELS)
        if args.mode == "characterise":
            data = characterise(setup, folder, [int(band) for band in args.bands.split(",")], levels, jobs=args.jobs)
            for entry in data["bands"]:
                print(f"band {entry['band']} delay_ps " + " ".join(f"{value:.2f}" for value in entry["delay_ps"])
                      + f" rails {entry['rail_delay_ps']['slow']:.2f} {entry['rail_delay_ps']['fast']:.2f}")
            print("ibias_ua " + " ".join(f"{value:.2f}" for value in data["ibias_ua"]))
            print(f"gvi_ua_per_v = {data['gvi_ua_per_v']:.2f}")
            print(f"cpu_seconds = {data['cpu_seconds']:.1f}")
        elif args.mode == "vi":
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            ordered = sorted(set(levels) | set(RAILS.values()) | {-GAIN_STEP, GAIN_STEP})
            points = run_vi(setup, folder, ordered)
            for point in points:
                print(f"vd {point['vd']:+.3f} tail_ua {point['tail'] * 1e6:.2f} ibias_ua {point['ibias'] * 1e6:.2f} "
                      f"vbn {point['vbn']:.4f} vbp {point['vbp']:.4f} low_v {point['low']:.4f} "
                      f"high_v {point['high']:.4f}")
            data = {"points": points, "gvi_ua_per_v": transconductance(points)}
            tails = [point["tail"] for point in points]
            inside = [point["tail"] for point in points if abs(point["vd"]) <= 0.35 + 1e-9]
            print(f"gvi_ua_per_v = {data['gvi_ua_per_v']:.2f}")
            print(f"tail_range = {inside[-1] / inside[0]:.4f}")
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"cpu_seconds = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")
            if any(later <= earlier for earlier, later in zip(tails, tails[1:])):
                raise MeasureError("tail current does not rise with vd")
        else:
            if args.band is None:
                raise MeasureError("taps needs --band")
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            data = run_taps(setup, folder, args.band, args.vd, args.fref)
            print(f"receiver_ps = {data['receiver_ps']:.3f}")
            print(f"line_ps = {data['delay_ps']:.3f}")
            for value in data["steps_ps"]:
                print(f"tap_step_ps = {value:.3f}")
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"cpu_seconds = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f}")
        if args.json:
            Path(args.json).write_text(json.dumps(data, indent=1) + "\n")
    except MeasureError as error:
        sys.exit(f"line.py: {error}")


if __name__ == "__main__":
    main()
