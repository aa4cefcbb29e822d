#!/usr/bin/env python3
"""The selector bench's second step: the trees, select inverters, interpolator and output buffer on the taps that
the first step recorded, with the same seed's mismatch, each tree path and interpolator state held for two
reference cycles and judged on its second edge; the 128 codes composed from those delays.

The recorded taps, which carry the line's own loads, are replayed as periodic sources on the tap nodes, each the
Fourier series of its recorded period. Each select
and weight is driven by a select_inverter, a gate of the retime flop's output strength, as in the strobe."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT))

import selector_walk as walk  # noqa: E402
from measure import differential_crossings, read_waves  # noqa: E402
from measure.compose import compose, even_phase, odd_phase, settling  # noqa: E402
from measure.linearity import CODES, UNITS, linearity, sweep_order  # noqa: E402

FREF = 3.2e9
HIERARCHY = ["mux_tree"]
LEAVES = ["mux2", "edge_shaper", "interpolator", "cml_to_cmos", "select_inverter"]
EDGE = 15e-12
# two cycles a state, judged on the second; the first cycles let the replayed taps and the trees settle
HOLD_CYCLES = 2
LEAD_CYCLES = 2
SETTLING_BOUND = 0.5e-12
# an edge counts for a state when it arrives this share of a period before the state ends
GUARD = 0.05
# the interpolator and output buffer's delay after the leading tree's edge, to find the output's edge
OUTPUT_PS = 40.0
# harmonics of the replayed taps, to 128 GHz: those above are each under 0.03 mV, and the series keeps within 0.6 mV
# of the record at every corner
HARMONICS = 40
STEPS_PER_CYCLE = 256
# a select node, where a select inverter drives both trees' switch gates, is the stiffest node of the deck, and a
# few dies stop there on a step too small at 256 steps a period (Design failures, Selector); such a run is repeated
# at each finer count in turn, which only shortens the longest step
FINER_STEPS = (320, 400)
TAPS = [f"tap{tap}" for tap in range(8)]
PROBES = ["tap0p", "tap0n", "oddp", "oddn", "evenp", "evenn", "strobe_p", "strobe_n"]


class BenchError(Exception):
    pass


def holds(order):
    """Cycles each state holds: a state that moves a tree's select holds one cycle more, so that its two edges are
    launched after the old path's last edges have left the tree, and a tree path one more again, so that the late
    phases' second edge arrives before the state ends."""
    found = []
    for index, (kind, osel, esel, units) in enumerate(order):
        moved = index == 0 or (osel, esel) != order[index - 1][1:3]
        found.append(HOLD_CYCLES + int(moved) + int(kind == "path"))
    return found


def starts(order):
    """First cycle of each state, and the run's length in cycles."""
    begin, found = LEAD_CYCLES, []
    for hold in holds(order):
        found.append(begin)
        begin += hold
    return found, begin


def states():
    """The held states in order: the eight selects of both trees with the weight between them, then every
    weight with the even tree leading (selects 0 and 0, phases 0 and 1) and with the odd tree leading (odd select 0
    and even select 1, phases 1 and 2)."""
    paths = [("path", select, select, UNITS // 2) for select in range(8)]
    even_lead = [("even", 0, 0, units) for units in range(UNITS + 1)]
    odd_lead = [("odd", 0, 1, units) for units in range(UNITS + 1)]
    return paths + even_lead + odd_lead


def harmonics(time, values, period, count=HARMONICS):
    """Mean and first count cosine and sine amplitudes of one recorded period, taken as piecewise linear between
    its samples and closed at the period."""
    inside = time < period * (1 - 1e-6)
    time = np.append(time[inside], period)
    values = np.append(values[inside], values[0])
    if len(time) < 3 or np.any(np.diff(time) <= 0) or time[0] != 0:
        raise BenchError("the recorded period's times do not rise from 0")
    dt, dv = np.diff(time), np.diff(values)
    mean = float(np.sum((values[1:] + values[:-1]) / 2 * dt) / period)
    slope = dv / dt
    found = []
    for k in range(1, count + 1):
        w = 2 * math.pi * k / period
        # exact for each straight segment v0 + s (t - t0): the integral of v exp(-j w t)
        e0, e1 = np.exp(-1j * w * time[:-1]), np.exp(-1j * w * time[1:])
        part = (values[:-1] * e0 - values[1:] * e1) / (1j * w) + slope * (e1 - e0) / (w * w)
        c = 2 / period * np.sum(part)
        found.append((float(c.real), float(-c.imag)))
    return mean, found


def periodic(name, node, time, values, period):
    """A behavioural source of one recorded period, repeated as its Fourier series: unlike a PWL source of the
    record, it sets no time-step breakpoint at every sample, which cut the run's step four to five times over."""
    mean, found = harmonics(time, values, period)
    w = 2 * math.pi / period
    terms = "".join(f" {a:+.6e}*cos({k * w:.9e}*time) {b:+.6e}*sin({k * w:.9e}*time)"
                    for k, (a, b) in enumerate(found, start=1))
    return f"b{name} {node} 0 v = {mean:.6f}{terms}"


def bit_source(name, levels, period, vdd, begins):
    """The input of a select's driver: each state's level held from its first cycle, switching at the start of a
    state in EDGE."""
    points = [(0.0, levels[0] * vdd)]
    for index, level in enumerate(levels[1:], start=1):
        start = begins[index] * period
        points += [(start, levels[index - 1] * vdd), (start + EDGE, level * vdd)]
    return f"v{name} {name}_drive 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def deck(header, cells, taps, period, vdd, seed, order, steps=STEPS_PER_CYCLE):
    time = taps["time"]
    lines = ["selector replay: trees, interpolator and output buffer on the recorded taps", f".include {header}",
             f".include {cells}", *(f".include {ROOT / 'analog' / (name + '.sp')}" for name in HIERARCHY),
             "@definitions@", ".options method=trap", "vdd vdd 0 {vdd}"]
    for tap in TAPS:
        for side in "pn":
            lines.append(periodic(f"{tap}{side}", f"{tap}{side}", time, taps[tap + side], period))
    bits = {f"osel{n}": [(state[1] >> n) & 1 for state in order] for n in range(3)}
    bits |= {f"esel{n}": [(state[2] >> n) & 1 for state in order] for n in range(3)}
    bits |= {f"w{n}": [int(state[3] > n) for state in order] for n in range(UNITS)}
    begins, length = starts(order)
    # the driver inverts, so its input takes each level's complement
    for name, levels in bits.items():
        lines += [bit_source(name, [1 - level for level in levels], period, vdd, begins),
                  f"xdrive_{name} {name}_drive {name}_q vdd 0 select_inverter",
                  f"cw_{name}_q {name}_q 0 {{0.15f*wire_scale*cap_scale}}"]
    top = [f"xinv_{name} {name}_q {name}_qb vdd 0 select_inverter" for name in
           [f"osel{n}" for n in range(3)] + [f"esel{n}" for n in range(3)]]
    top += ["xodd tap1p tap1n tap3p tap3n tap5p tap5n tap7p tap7n osel0_q osel0_qb osel1_q osel1_qb osel2_q osel2_qb "
            "oddp oddn vdd 0 mux_tree",
            "xeven tap0p tap0n tap2p tap2n tap4p tap4n tap6p tap6n esel0_q esel0_qb esel1_q esel1_qb esel2_q esel2_qb "
            "evenp evenn vdd 0 mux_tree",
            "xinterp oddp oddn evenp evenn " + " ".join(f"w{n}_q" for n in range(UNITS)) + " intp intn vdd 0 interpolator",
            "xcout intp intn strobe_p strobe_n vdd 0 cml_to_cmos",
            # the strobe drives a gate of the PHY; the select inverter stands for one
            "xloadp strobe_p loadp vdd 0 select_inverter", "xloadn strobe_n loadn vdd 0 select_inverter"]
    hierarchy = "\n".join((ROOT / "analog" / f"{name}.sp").read_text() for name in HIERARCHY)
    seeded, definitions = (walk.seeded_lines(top, hierarchy, Path(cells).read_text(), seed) if seed
                           else (top, []))
    lines += seeded
    for node in ("oddp", "oddn", "evenp", "evenn", "intp", "intn", "strobe_p", "strobe_n"):
        lines.append(f"cw_{node} {node} 0 {{1f*wire_scale*cap_scale}}")
    stop = length * period
    step = period / steps
    lines += [f".tran {step:.4e} {stop:.6e} 0 {step:.4e}", ".control", "run", "set wr_singlescale",
              "wrdata replay.out " + " ".join(f"v({name})" for name in PROBES), 'echo "replay bench done"', ".endc",
              ".end"]
    text = "\n".join(lines) + "\n"
    return text.replace("@definitions@", "\n".join(definitions))


def read_taps(path):
    rows = Path(path).read_text().splitlines()
    names = rows[0].lstrip("# ").split()
    data = np.loadtxt(rows[1:], ndmin=2)
    if data.shape[1] != len(names) or "time" not in names:
        raise BenchError(f"{path}: the tap record is garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


def edge_near(crossings, expected, period, settled=True):
    """The rising crossing within a quarter period of expected: the only one where the state has settled, the
    latest where the state changed, whose edges in transit may glitch."""
    near = crossings[np.abs(crossings - expected) < period / 4]
    if len(near) == 0 or (settled and len(near) != 1):
        raise BenchError(f"{len(near)} edges within a quarter period of {expected * 1e9:.4f} ns")
    return float(near[-1])


def measure_states(waves, order, period):
    """Each state's first and second edges of the trees and the output, against the replayed tap0's edge of the
    cycle. Each tree's delay comes from its first edge after tap0's in the first state (phases 1 and 0)."""
    tap0 = differential_crossings(waves.time, waves["tap0p"], waves["tap0n"], "rise")
    edges = {name: differential_crossings(waves.time, waves[f"{name}p"], waves[f"{name}n"], "rise")
             for name in ("odd", "even")}
    strobe = differential_crossings(waves.time, waves["strobe_p"], waves["strobe_n"], "rise")
    begins, length = starts(order)
    references = []
    for cycle in range(length):
        inside = tap0[(tap0 >= cycle * period) & (tap0 < (cycle + 1) * period)]
        if len(inside) != 1:
            raise BenchError(f"{len(inside)} edges of the replayed tap0 in cycle {cycle}")
        references.append(float(inside[0]))
    first = references[LEAD_CYCLES]
    delay = {name: float(times[times > first][0]) - first - phase * period / 16
             for name, times, phase in (("odd", edges["odd"], odd_phase(order[0][1])),
                                        ("even", edges["even"], even_phase(order[0][2])))}
    found = []
    for index, (kind, osel, esel, units) in enumerate(order):
        # the state's last two edges, each launched after its selects and weights moved and arriving before it ends
        begin, hold = begins[index], holds(order)[index]
        end = (begin + hold) * period - GUARD * period
        arrival = {"odd": delay["odd"] + odd_phase(osel) * period / 16,
                   "even": delay["even"] + even_phase(esel) * period / 16}
        if kind != "path":
            arrival["strobe"] = min(arrival.values()) + OUTPUT_PS * 1e-12
        chosen = references[begin + hold - 2 - (1 if kind == "path" else 0):begin + hold - (1 if kind == "path" else 0)]
        if chosen[-1] + max(arrival.values()) >= end:
            raise BenchError(f"state {index}: its second edge arrives after the state ends")
        pair = []
        for cycle, reference in enumerate(chosen):
            settled = cycle == 1
            seen = {name: edge_near(edges[name] if name != "strobe" else strobe, reference + value, period, settled)
                    - reference for name, value in arrival.items()}
            pair.append(seen)
        found.append(pair)
    return found


def composed(order, found, period):
    odd_paths, even_paths, state_delays, first, second = {}, {}, {}, {}, {}
    for index, (state, (one, two)) in enumerate(zip(order, found)):
        kind, osel, esel, units = state
        for name in two:
            first[(index, name)], second[(index, name)] = one[name], two[name]
        if kind == "path":
            odd_paths[osel], even_paths[esel] = two["odd"], two["even"]
            continue
        lead, lag = ("even", "odd") if kind == "even" else ("odd", "even")
        state_delays[(units, kind)] = (two["strobe"] - two[lead], two[lag] - two[lead])
    delays = compose(odd_paths, even_paths, state_delays, period)
    settle = settling(first, second, SETTLING_BOUND)
    return delays, settle, odd_paths, even_paths, state_delays


def state_table(state_delays, odd_paths, even_paths):
    """Each interpolator state's delay after its leading tree and the spacing of its inputs, then the tree paths."""
    rows = ["lead units delay_ps spacing_ps"]
    for lead in ("even", "odd"):
        rows += [f"{lead} {units} {state_delays[(units, lead)][0] * 1e12:.4f} {state_delays[(units, lead)][1] * 1e12:.4f}"
                 for units in sorted(units for units, name in state_delays if name == lead)]
    rows += ["tree select arrival_ps"]
    rows += [f"{name} {select} {paths[select] * 1e12:.4f}"
             for name, paths in (("odd", odd_paths), ("even", even_paths)) for select in sorted(paths)]
    return "\n".join(rows) + "\n"


def replay(folder, header, cells, taps_path, seed, fref=FREF, vdd=0.7):
    period = 1 / fref
    order = states()
    taps = read_taps(taps_path)
    folder.mkdir(parents=True, exist_ok=True)
    for steps in (STEPS_PER_CYCLE, *FINER_STEPS):
        try:
            walk.simulate(folder, deck(header, cells, taps, period, vdd, seed, order, steps), "replay",
                          "replay bench done")
            break
        except walk.BenchError:
            log = (folder / "ngspice.log").read_text()
            if steps == FINER_STEPS[-1] or not re.search(r"(?i)timestep too small", log):
                raise
    waves = read_waves(folder / "replay.out", PROBES, single_scale=True)
    found = measure_states(waves, order, period)
    delays, settle, odd_paths, even_paths, state_delays = composed(order, found, period)
    (folder / "states.txt").write_text(state_table(state_delays, odd_paths, even_paths))
    figures = linearity(delays, period, sweep_order(0, CODES - 1), wrap=True)
    return figures, {**settle, "steps": steps}

