#!/usr/bin/env python3
"""Random jitter of the strobe path at 3.2 GHz, an estimate from .noise and simulated charge-kick sensitivities.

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

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from measure import MeasureError, read_waves  # noqa: E402
from measure import noise  # noqa: E402
from measure.timing import crossings  # noqa: E402

FREF = 3.2e9
PERIOD = 1 / FREF
# at ff the kit's models stop with a timestep too small on the first clock edges with 1.5625 ps steps, so a run
# that stops so is repeated at 1 ps, and every later run of the corner takes 1 ps from the start
STEPS = [PERIOD / 200, 1e-12]
BAND = (1e6, 1.6e9)
# the loop is designed for fref/35
BANDWIDTH = FREF / 35
# code 56 passes tap 7 through the odd tree with every unit on it: the most line stages on one input
TAP = 7
STAGES = 8
CELL_DELAY = PERIOD / 2 / STAGES
# band that the model's search keeps at 3.2 GHz, the start of the lock search
FIRST_BAND = {"tt": 2, "ss": 1, "ff": 3}
VD_LIMIT = 0.4
LOCK_TOLERANCE = 0.01
LOCK_RUNS = 5
LOCK_CYCLES = 3
LOCK_PROBE = 0.02
# 0.03 fc moves a node's edge by 2 ps at most, a tenth of a stage delay
CHARGE = 0.03e-15
KICK_WIDTH = 3e-12
# the larger bias takes its kickback from the switching path over the first four cycles from the operating
# point, so the kicks and the quiet edges before them start two cycles later
SETTLE_CYCLES = 6
QUIET_FROM = SETTLE_CYCLES - 2.5
AFTER_CYCLES = 4
UNIFORM_KICKS = 8
# 3 ps steps over the 24 ps before each node's edge; nodes close together share their kicks
DENSE_STEP = 3e-12
DENSE_SPAN = 24e-12
MIN_KICKS = 20
MAX_KICKS = 50
LEVELS = [-0.3, -0.1, -0.04, 0.0, 0.04, 0.1, 0.3]
# past 0.1 V the buffer's input pair is fully steered, and referring its latch's noise through the vanishing gain
# would count it many times over, so the density at 0.1 V stands for the rest of the swing
BUFFER_LEVELS = [-0.1, -0.04, 0.0, 0.04, 0.1]
GRID_PER_DECADE = 40
CELLS = ("delay_cell", "bias_vi", "xor_detector", "mux2", "edge_shaper", "interpolator", "cml_to_cmos")

# kicked node and the node upstream of it
PATH = [("tap0", None), ("tap1", "tap0"), ("high", "tap1"), ("pair", "high"), ("odd", "pair"), ("int", "odd")]
# block, the node of its sensitivity, the node whose level sets its noise hold, jitter group; the buffer's noise
# is referred to its input, the interpolator's output node, because its latch leaves no operating point
# between the rails
BLOCKS = [
    ("receiver", "tap0", "clk", "receiver"),
    ("cell", "tap1", "tap0", "line"),
    ("high", "high", "tap1", "tree"),
    ("pair", "pair", "high", "tree"),
    ("polarity", "odd", "pair", "tree"),
    ("interp", "int", "odd", "interpolator"),
    ("buffer", "int", "int", "buffer"),
]
NOISE_NAME = {"receiver": "rx", "cell": "cell", "high": "high", "pair": "pair", "polarity": "polarity",
              "interp": "interp", "buffer": "buffer"}
NOISE_SECTION = {"rx": "receiver", "cell": "line stage", "high": "first tree stage", "pair": "second tree stage",
                 "polarity": "polarity stage", "interp": "interpolator", "buffer": "output buffer",
                 "bias": "bias generator"}
GROUPS = ["receiver", "line", "tree", "interpolator", "buffer", "bias"]
WAVES = ["clk_p", "clk_n", "tap0p", "tap0n", "tap1p", "tap1n", "highp", "highn", "pairp", "pairn", "oddp", "oddn",
         "intp", "intn", "strobe_p", "vbn", "vbp"]
LINE_WAVES = ["clk_p", "clk_n", "tap0p", "tap0n", "tap1p", "tap1n", "vbn", "vbp"]


class BenchError(Exception):
    pass


def corner_family(corner):
    family = corner[:2]
    if family not in FIRST_BAND:
        raise BenchError(f"no starting band for corner {corner}")
    return family


def band_params(band):
    return {f"band{n}": int(n <= band) for n in range(1, 6)}


def signal(waves, node):
    if node == "strobe_p":
        return waves["strobe_p"]
    return waves[node + "p"] - waves[node + "n"]


class Bench:
    def __init__(self, corner, folder, header=None, netlist=None):
        import corner as corners
        self.corner = corner
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        corners.spiceinit(self.folder)
        os.environ["SPICE_USERINIT_DIR"] = str(self.folder)
        self.header = self.folder / "header.spice"
        self.header.write_text(Path(header).read_text() if header else corners.header(corner))
        self.cells = self.folder / "cells.spice"
        if netlist:
            self.cells.write_text(Path(netlist).read_text())
        else:
            self.cells.write_text("".join((ROOT / "analog" / f"{leaf}.sp").read_text() + "\n" for leaf in CELLS))
        vdd = re.search(r"\.param\s+vdd\s*=\s*(\S+)", self.header.read_text())
        if not vdd:
            raise BenchError("the header sets no vdd")
        self.vdd = float(vdd[1])
        self.count = 0
        self.step = 0
        self.lock = threading.Lock()

    def deck(self, name, params, kicks="", run="", keep=None, line_only=False):
        text = (HERE / "block" / f"{name}.sp").read_text()
        if keep is not None:
            text = sections(text, keep)
        if line_only:
            text, hits = re.subn(r"\* selector path\n.*\* end selector path\n", "", text, flags=re.S)
            if hits != 1:
                raise BenchError(f"{name}.sp has no selector path section")
        text = text.replace(".include header.spice", f".include {self.header}")
        text = text.replace(".include cells.spice", f".include {self.cells}")
        for key, value in params.items():
            text, hits = re.subn(rf"(\.param[^\n]*\s){key}=\S+", rf"\g<1>{key}={value}", text)
            if hits != 1:
                raise BenchError(f"{name}.sp has no parameter {key}")
        for marker, lines in (("* kicks\n", kicks), ("* run\n", run)):
            if lines and marker not in text:
                raise BenchError(f"{name}.sp has no place for {marker.strip()}")
            text = text.replace(marker, lines)
        return text

    def run(self, name, params, kicks="", run="", tag="", keep=None, line_only=False):
        with self.lock:
            self.count += 1
            folder = self.folder / f"{name}_{self.count:02d}{tag}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(self.deck(name, params, kicks, run, keep, line_only))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small", line)]
        if done.returncode or bad or "budget run done" not in done.stdout:
            raise BenchError(f"{folder.name}: ngspice failed: {bad[:2] or done.returncode}")
        return folder


def sections(text, keep):
    """The deck's opening lines and those of its blank-line separated sections whose first comment starts with
    one of keep; every block section of the noise deck stands alone."""
    parts = text.split("\n\n")
    kept = [parts[0]] + [part for part in parts[1:]
                         if not part.startswith("* ") or part.startswith(("* run", "* kicks", "* idle"))
                         or any(part.startswith("* " + name) for name in keep)]
    missing = [name for name in keep if not any(part.startswith("* " + name) for part in parts)]
    if missing:
        raise BenchError(f"the deck has no section {missing}")
    return "\n\n".join(kept)


def transient(cycles, probes, step):
    stop = cycles * PERIOD
    lines = [f".tran {step:.6g} {stop:.6g} 0 {step:.6g}", ".control", "run", "set wr_singlescale",
             "wrdata waves.txt " + " ".join(f"v({probe})" for probe in probes), "echo budget run done", ".endc"]
    return "\n".join(lines) + "\n"


def path_waves(bench, params, cycles, kicks="", tag="", line_only=False):
    probes = LINE_WAVES if line_only else WAVES
    while True:
        step = STEPS[bench.step]
        try:
            folder = bench.run("budget_path", params, kicks, transient(cycles, probes, step), tag,
                               line_only=line_only)
            break
        except BenchError as error:
            if "too small" not in str(error) or bench.step == len(STEPS) - 1:
                raise
            bench.step += 1
    try:
        waves = read_waves(folder / "waves.txt", probes, single_scale=True)
    except MeasureError as error:
        raise BenchError(f"{folder.name}: {error}") from None
    if waves.time[-1] < cycles * PERIOD * (1 - 1e-6):
        raise BenchError(f"{folder.name}: the run stopped at {waves.time[-1] * 1e9:.3f} ns")
    return waves


def cell_delay(waves, cycle):
    """Delay from tap0 to tap1 on the rising edge in the given cycle."""
    start = crossings(waves.time, signal(waves, "tap0"), 0.0, "rise")
    stop = crossings(waves.time, signal(waves, "tap1"), 0.0, "rise")
    start = start[(start >= cycle * PERIOD) & (start < (cycle + 1) * PERIOD)]
    if len(start) != 1:
        raise BenchError(f"tap0 has {len(start)} rising edges in cycle {cycle}")
    after = stop[stop > start[0]]
    if not len(after):
        raise BenchError("tap1 has no rising edge after tap0")
    return after[0] - start[0]


def lock(bench, family):
    """Band and control that give the line its locked stage delay, by secant steps on the path deck."""
    band = FIRST_BAND[family]
    tried = []
    points = []
    for _ in range(LOCK_RUNS):
        if len(points) >= 2:
            (v1, d1), (v2, d2) = points[-2], points[-1]
            slope = (d2 - d1) / (v2 - v1) if v2 != v1 else -30e-12
        else:
            slope = -30e-12
        vd = 0.0 if not points else points[-1][0] - (points[-1][1] - CELL_DELAY) / slope
        if len(points) == 1 and abs(vd - points[0][0]) < LOCK_PROBE:
            # a first point already at lock still needs a second for the delay gain
            vd = points[0][0] - LOCK_PROBE
        if abs(vd) > VD_LIMIT:
            # out of the band's reach: the next band in the direction of the error
            step = 1 if vd < 0 else -1
            if band + step not in range(6) or band + step in tried:
                raise BenchError(f"no band locks the stage at {CELL_DELAY * 1e12:.2f} ps (band {band}, vd {vd:+.3f})")
            tried.append(band)
            band += step
            points = []
            vd = 0.0
        waves = path_waves(bench, {"vd": f"{vd:.5f}", **band_params(band)}, LOCK_CYCLES, tag="_lock",
                           line_only=True)
        delay = cell_delay(waves, LOCK_CYCLES - 1)
        points.append((vd, delay))
        if abs(delay / CELL_DELAY - 1) < LOCK_TOLERANCE and len(points) > 1:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            if slope >= 0:
                raise BenchError("the stage delay does not fall as the control rises")
            # the whole path at lock, for the edges the kicks are placed against and the hold levels; its later
            # stages load the taps a little more than the line alone, so a last step may follow
            for _ in range(2):
                waves = path_waves(bench, {"vd": f"{vd:.5f}", **band_params(band)}, LOCK_CYCLES, tag="_path")
                delay = cell_delay(waves, LOCK_CYCLES - 1)
                if abs(delay / CELL_DELAY - 1) < LOCK_TOLERANCE:
                    return band, vd, delay, slope, waves
                vd -= (delay - CELL_DELAY) / slope
            raise BenchError(f"the whole path's stage delay is {delay * 1e12:.2f} ps, not {CELL_DELAY * 1e12:.2f} ps")
    raise BenchError(f"the stage delay reached {points[-1][1] * 1e12:.2f} ps, not {CELL_DELAY * 1e12:.2f} ps, "
                     f"in {LOCK_RUNS} runs")


def kick_times(waves):
    """Kick instants: a few spread over the cycle, and the rest packed into the stretch before each path node's
    rising edge, where the sensitivity is large and changes fast."""
    cycle = LOCK_CYCLES - 1
    edges = []
    for node, _ in PATH:
        found = crossings(waves.time, signal(waves, node), 0.0, "rise")
        found = found[found >= cycle * PERIOD]
        if not len(found):
            raise BenchError(f"{node} has no rising edge in cycle {cycle}")
        edges.append(found[0] - cycle * PERIOD)
    dense = set()
    for edge in edges:
        dense.update(round((edge - offset) / DENSE_STEP) for offset in np.arange(0, DENSE_SPAN, DENSE_STEP))
    phases = [step * DENSE_STEP % PERIOD for step in sorted(dense)]
    start = min(edges) - DENSE_SPAN
    spread = [(start + PERIOD * (n + 0.5) / UNIFORM_KICKS) % PERIOD for n in range(UNIFORM_KICKS)]
    phases += [phase for phase in spread if min(abs((phase - other + PERIOD / 2) % PERIOD - PERIOD / 2)
                                                for other in phases) > DENSE_STEP / 2]
    if not MIN_KICKS <= len(phases) <= MAX_KICKS:
        raise BenchError(f"{len(phases)} kicks, outside {MIN_KICKS} to {MAX_KICKS}")
    # rising phases keep each kick more than a period after the one before, so no edge follows two kicks
    order = sorted(set(phases))
    return [(SETTLE_CYCLES + n) * PERIOD + phase for n, phase in enumerate(order)]


def kick_sources(times, charge):
    """One triangular current pulse of the given charge on every path node at each instant."""
    peak = 2 * charge / KICK_WIDTH
    points = []
    for moment in times:
        points += [f"{moment:.6e} 0", f"{moment + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{moment + KICK_WIDTH:.6e} 0"]
    shape = "pwl(0 0 " + " ".join(points) + ")"
    lines = [f"ik_{node} {node}n {node}p {shape}" for node, _ in PATH]
    return "\n".join(lines) + "\n"


def sensitivities(waves, times, vdd, charge):
    """Phase and own sensitivity (s/C) of every path node for every kick, and the level that sets its noise."""
    traced = noise.traced_edges(waves.time, {**{node: signal(waves, node) for node, _ in PATH},
                                             "strobe_p": waves["strobe_p"]}, "strobe_p", level=vdd / 2)
    first, last = times[0], times[-1]
    found = {}
    nodes = {}
    for node, upstream in PATH:
        edges = traced[node][1]
        quiet = np.flatnonzero(((edges > QUIET_FROM * PERIOD) & (edges < first)) | (edges > last + 1.5 * PERIOD))
        try:
            shifts = noise.edge_shifts(edges, quiet, PERIOD)
        except MeasureError as error:
            raise BenchError(f"{node}: {error}") from None
        nodes[node] = (edges, shifts)
        up = nodes[upstream][:2] if upstream else (None, None)
        nodes[node] += noise.sensitivity(times, charge, edges, shifts, PERIOD, *up)
    for block, node, hold, _ in BLOCKS:
        level = np.interp(times, waves.time, waves["clk_p"] - waves["clk_n"] if hold == "clk" else signal(waves, hold))
        found[block] = {"phase": nodes[node][2], "isf": nodes[node][3], "level": level}
    return found


def noise_run(bench, params, levels, jobs):
    """Input-referred current density at each block's output, and at the buffer's input, for each hold level,
    and the bias generator's vbn noise referred to vcp. Every block runs in a deck of its own."""
    cm = levels["cm"]
    deck_params = {**params, **{f"cm{name}": f"{value:.5f}" for name, value in cm.items()}}

    def block(name):
        grid = BUFFER_LEVELS if name == "buffer" else LEVELS
        node = "v(xbuffer.a,xbuffer.b)" if name == "buffer" else f"v({name}op,{name}on)"
        lines = [".control", "set wr_singlescale"]
        for index, level in enumerate(grid):
            lines += [f"alter vu{name} dc = {cm[name] + level / 2:.6f}",
                      f"noise {node} i{name} dec 5 {BAND[0]:g} {BAND[1]:g}",
                      f"setplot noise{2 * index + 1}", f"wrdata noise_{index}.txt inoise_spectrum"]
        lines += ["echo budget run done", ".endc"]
        folder = bench.run("budget_noise", deck_params, run="\n".join(lines) + "\n", tag=f"_{name}",
                           keep=[NOISE_SECTION[name]])
        rows = []
        for index, level in enumerate(grid):
            data = np.loadtxt(folder / f"noise_{index}.txt", ndmin=2)
            try:
                rows.append((level, *noise.split_density(data[:, 0], data[:, 1] ** 2)))
            except MeasureError as error:
                raise BenchError(f"{folder.name}, level {level}: {error}") from None
        return name, rows

    def bias():
        lines = [".control", "set wr_singlescale", f"noise v(biasvbn) vcp dec 5 {BAND[0]:g} {BAND[1]:g}",
                 "setplot noise1", "wrdata noise_bias.txt inoise_spectrum onoise_spectrum", "echo budget run done",
                 ".endc"]
        folder = bench.run("budget_noise", deck_params, run="\n".join(lines) + "\n", tag="_bias",
                           keep=[NOISE_SECTION["bias"]])
        data = np.loadtxt(folder / "noise_bias.txt", ndmin=2)
        if data.shape[1] != 3 or len(data) < 3 or not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0):
            raise BenchError(f"{folder.name}: the bias noise is not a positive density")
        # vbn's own noise, in volts of vd through the low-frequency gain from vcp to vbn: the gain falls at high
        # frequency, and referring there would count the noise that cbn already filters
        gain = data[0, 2] / data[0, 1]
        return data[:, 0], (data[:, 2] / gain) ** 2

    with ThreadPoolExecutor(jobs) as pool:
        spectra = dict(pool.map(block, NOISE_NAME.values()))
        control = pool.submit(bias).result()
    return spectra, control


def held_levels(waves):
    """Common mode of each block's input over the run, the centre of its hold."""
    def mean(node):
        if node == "clk":
            return float(np.mean((waves["clk_p"] + waves["clk_n"]) / 2))
        return float(np.mean((waves[node + "p"] + waves[node + "n"]) / 2))
    cm = {NOISE_NAME[block]: mean(hold) for block, _, hold, _ in BLOCKS}
    return {"cm": cm, "vbn": float(np.mean(waves["vbn"])), "vbp": float(np.mean(waves["vbp"]))}


def combine(found, spectra, bias, cell_gain, freqs):
    """Edge-time density of every block and source on the frequency grid, with the loop's transfer applied."""
    densities = {}
    for block, _, _, group in BLOCKS:
        name = NOISE_NAME[block]
        grid = sorted(spectra[name])
        levels = np.array([row[0] for row in grid])
        white = np.interp(found[block]["level"], levels, [row[1] for row in grid])
        flicker = np.interp(found[block]["level"], levels, [row[2] for row in grid])
        part = noise.jitter_density(freqs, found[block]["phase"], found[block]["isf"], white, flicker, PERIOD)
        if block == "cell":
            # seven independent stages before tap 7; the loop takes back 7/8 of the line's slow error
            shaping = noise.loop_residual(freqs, BANDWIDTH, TAP, STAGES)
        else:
            shaping = np.ones_like(freqs)
        for source in ("white", "flicker"):
            key = (group, source)
            densities[key] = densities.get(key, 0) + part[source] * shaping
    # bias: vbn noise moves the receiver and every stage alike; the loop takes back the stages' part below its
    # bandwidth, and the receiver's part stays
    bias_freqs, bias_density = bias
    control = np.exp(np.interp(np.log(freqs), np.log(bias_freqs), np.log(bias_density)))
    shaping = cell_gain ** 2 * noise.common_residual(freqs, BANDWIDTH, TAP)
    low = bias_freqs <= 1e8
    _, flicker = noise.split_density(bias_freqs[low], bias_density[low])
    densities[("bias", "flicker")] = np.minimum(flicker / freqs, control) * shaping
    densities[("bias", "white")] = control * shaping - densities[("bias", "flicker")]
    return densities


def budget(bench, family, jobs=2, charge=CHARGE):
    band, vd, delay, gain, waves = lock(bench, family)
    print(f"lock: band {band}, vd {vd:+.4f} V, stage delay {delay * 1e12:.2f} ps, "
          f"{gain * 1e12:.1f} ps/V a stage", file=sys.stderr)
    params = {"vd": f"{vd:.5f}", **band_params(band)}
    levels = held_levels(waves)
    times = kick_times(waves)
    cycles = SETTLE_CYCLES + len(times) + AFTER_CYCLES
    noise_params = {**band_params(band), "vd": f"{vd:.5f}", "vbnlevel": f"{levels['vbn']:.5f}",
                    "vbplevel": f"{levels['vbp']:.5f}"}
    with ThreadPoolExecutor(jobs) as pool:
        kicked_job = pool.submit(path_waves, bench, params, cycles, kick_sources(times, charge), "_kick")
        noise_job = pool.submit(noise_run, bench, noise_params, levels, 1)
        kicked = kicked_job.result()
        spectra, bias = noise_job.result()
    try:
        found = sensitivities(kicked, times, bench.vdd, charge)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    decades = math.log10(BAND[1] / BAND[0])
    freqs = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), int(decades * GRID_PER_DECADE) + 1)
    densities = combine(found, spectra, bias, gain, freqs)
    return {"band": band, "vd": vd, "stage_delay": delay, "stage_gain": gain, "freqs": freqs,
            "densities": densities, "found": found, "spectra": spectra}


def report(result, corner):
    freqs = result["freqs"]
    variance = {key: noise.band_power(freqs, value, *BAND) for key, value in result["densities"].items()}
    rows = ["| block | thermal (ps) | flicker (ps) | total (ps) |", "|---|---|---|---|"]
    figures = {}
    for group in GROUPS:
        white, flicker = variance[(group, "white")], variance[(group, "flicker")]
        rows.append(f"| {group} | {math.sqrt(white) * 1e12:.3f} | {math.sqrt(flicker) * 1e12:.3f} | "
                    f"{math.sqrt(white + flicker) * 1e12:.3f} |")
        figures[f"rj_{group}_ps"] = math.sqrt(white + flicker) * 1e12
    white = sum(value for (_, source), value in variance.items() if source == "white")
    flicker = sum(value for (_, source), value in variance.items() if source == "flicker")
    figures["rj_thermal_ps"] = math.sqrt(white) * 1e12
    figures["rj_flicker_ps"] = math.sqrt(flicker) * 1e12
    figures["rj_ps"] = math.sqrt(white + flicker) * 1e12
    figures["rj_flicker_x10_ps"] = math.sqrt(white + 10 * flicker) * 1e12
    lines = [f"# Random jitter budget, {corner}, schematic",
             "",
             "An estimate from .noise at the cycle's bias points and simulated charge-kick sensitivities, not a "
             "noisy transient. "
             f"3.2 GHz, code 56 (tap 7), band {result['band']}, vd {result['vd']:+.4f} V, stage delay "
             f"{result['stage_delay'] * 1e12:.2f} ps, added jitter from {BAND[0] / 1e6:g} MHz to "
             f"{BAND[1] / 1e9:g} GHz. The buffer's noise is referred to its input pair and the bias generator's "
             "through its vbn output and the stage's delay gain; the buffer's inverter stages, vbp's own noise and "
             "the pump are not in the estimate.",
             "",
             "The kit's model cards carry an empty noise section, so the flicker column comes from the default "
             "flicker coefficients of the kit's BSIM-CMG model code (NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EF 1, "
             "EM 4.1e7), not from a measured FinFET: it is a placeholder that the kit does not characterise. The "
             f"random jitter with the flicker share ten times its default is {figures['rj_flicker_x10_ps']:.3f} ps.",
             "", *rows, f"| all | {figures['rj_thermal_ps']:.3f} | {figures['rj_flicker_ps']:.3f} | "
             f"{figures['rj_ps']:.3f} |", ""]
    return "\n".join(lines), figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", help="run folder outside signoff")
    # two ngspice runs at a time, under signoff too, since its last rows and its faults leave cores idle
    parser.add_argument("--jobs", type=int, default=2,
                        help="ngspice runs at once")
    parser.add_argument("--charge", type=float, default=CHARGE * 1e15, help="kick charge in fC")
    args = parser.parse_args()
    import corner as corners
    corner = corners.ALIASES.get(args.corner, args.corner)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "budget" / corner)
    try:
        bench = Bench(corner, folder, args.header, args.netlist)
        result = budget(bench, corner_family(corner), args.jobs, args.charge * 1e-15)
        text, figures = report(result, corner)
    except (BenchError, MeasureError) as error:
        raise SystemExit(f"budget.py: {error}")
    (folder / "budget.md").write_text(text)
    record = {"corner": corner, "fref": FREF, "band": result["band"], "vd": result["vd"],
              "freqs": result["freqs"].tolist(),
              "densities": {f"{group}.{source}": value.tolist() for (group, source), value in result["densities"].items()},
              "isf": {block: {"phase": result["found"][block]["phase"].tolist(),
                              "isf": result["found"][block]["isf"].tolist()} for block, *_ in BLOCKS},
              "figures": figures}
    (folder / "budget.json").write_text(json.dumps(record) + "\n")
    print(text)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
