import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT))

import selector_replay as replay  # noqa: E402

PERIOD = 312.5e-12


def test_states_cover_every_path_and_weight_in_both_orientations():
    order = replay.states()
    assert sorted(state[1] for state in order if state[0] == "path") == list(range(8))
    for lead in ("even", "odd"):
        assert sorted(state[3] for state in order if state[0] == lead) == list(range(9))


def test_holds_give_a_moved_select_and_a_path_their_extra_cycles():
    order = replay.states()
    holds = replay.holds(order)
    assert holds[:8] == [4] * 8
    # the first state of each orientation moves a select, the others move only the weight
    assert holds[8] == 3 and holds[9] == 2 and holds[17] == 3 and holds[18] == 2
    begins, length = replay.starts(order)
    assert begins[0] == replay.LEAD_CYCLES and length == begins[-1] + holds[-1]


def test_edge_near_takes_the_one_edge_or_the_latest_of_a_glitch():
    edges = np.array([100e-12, 400e-12, 420e-12, 700e-12])
    assert replay.edge_near(edges, 110e-12, PERIOD) == pytest.approx(100e-12)
    assert replay.edge_near(edges, 410e-12, PERIOD, settled=False) == pytest.approx(420e-12)
    with pytest.raises(replay.BenchError, match="2 edges"):
        replay.edge_near(edges, 410e-12, PERIOD)
    with pytest.raises(replay.BenchError, match="0 edges"):
        replay.edge_near(edges, 1.2e-9, PERIOD)


def test_bit_source_switches_at_each_state_start():
    text = replay.bit_source("w0", [0, 1, 1, 0], PERIOD, 0.7, [2, 6, 9, 12])
    points = [float(value) for value in text.split("pwl(")[1].rstrip(")").split()]
    times, levels = points[0::2], points[1::2]
    assert times[1] == pytest.approx(6 * PERIOD) and levels[1] == 0 and levels[2] == pytest.approx(0.7)
    assert times[-2] == pytest.approx(12 * PERIOD) and levels[-1] == 0


def test_harmonics_of_a_triangle_have_their_known_amplitudes_and_signs():
    times = np.array([0.0, PERIOD / 2])
    mean, found = replay.harmonics(times, np.array([0.0, 1.0]), PERIOD, count=3)
    assert mean == pytest.approx(0.5)
    assert found[0][0] == pytest.approx(-4 / np.pi ** 2) and found[0][1] == pytest.approx(0, abs=1e-12)
    assert found[1][0] == pytest.approx(0, abs=1e-12)
    assert found[2][0] == pytest.approx(-4 / (9 * np.pi ** 2))
    # the same wave a quarter period later: its peak at three quarters, so the first sine term is negative
    later = np.array([0.0, PERIOD / 4, 3 * PERIOD / 4])
    mean, found = replay.harmonics(later, np.array([0.5, 0.0, 1.0]), PERIOD, count=1)
    assert found[0][0] == pytest.approx(0, abs=1e-12) and found[0][1] == pytest.approx(-4 / np.pi ** 2)


def test_periodic_source_repeats_the_record():
    times = np.linspace(0, PERIOD, 64, endpoint=False)
    values = 0.5 + 0.2 * np.tanh((times - PERIOD / 3) / 8e-12) - 0.2 * np.tanh((times - 5 * PERIOD / 6) / 8e-12)
    line = replay.periodic("tap0p", "tap0p", times, values, PERIOD)
    assert line.startswith("btap0p tap0p 0 v = ")
    expression = line.split("v = ")[1].replace("time", "t")
    for t in (0.3 * PERIOD, 0.3 * PERIOD + 5 * PERIOD):
        assert eval(expression, {"cos": np.cos, "sin": np.sin, "t": t}) == pytest.approx(
            np.interp(0.3 * PERIOD, times, values), abs=3e-3)


def test_harmonics_refuse_a_garbled_record():
    with pytest.raises(replay.BenchError):
        replay.harmonics(np.array([0.0, 2e-12, 1e-12, 5e-12]), np.array([0.1, 0.2, 0.3, 0.4]), PERIOD)
    with pytest.raises(replay.BenchError):
        replay.harmonics(np.array([1e-12, 2e-12, 3e-12]), np.array([0.1, 0.2, 0.3]), PERIOD)


def test_deck_drives_every_select_and_weight_from_an_inverter_on_its_complement():
    times = np.linspace(0, PERIOD, 32, endpoint=False)
    wave = 0.5 + 0.2 * np.sign(np.sin(2 * np.pi * times / PERIOD))
    taps = {"time": times} | {f"tap{tap}{side}": wave for tap in range(8) for side in "pn"}
    order = replay.states()
    text = replay.deck("header.spice", "cells.spice", taps, PERIOD, 0.7, None, order)
    for name in [f"osel{n}" for n in range(3)] + [f"esel{n}" for n in range(3)] + [f"w{n}" for n in range(8)]:
        assert f"xdrive_{name} {name}_drive {name}_q vdd 0 select_inverter" in text
    assert not [line for line in text.splitlines() if line.lower().startswith("r") and "_q " in line]
    # the tree paths hold four units, so w0 is high and its driver's input low until the weight states
    source = next(line for line in text.splitlines() if line.startswith("vw0 "))
    levels = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert levels[0] == 0 and max(levels) == pytest.approx(0.7)


def test_state_table_lists_both_orientations_and_the_paths():
    states = {(units, lead): ((10 + units) * 1e-12, 19.5e-12) for lead in ("even", "odd") for units in range(9)}
    paths = {select: select * 1e-12 for select in range(8)}
    rows = replay.state_table(states, paths, {select: -value for select, value in paths.items()}).splitlines()
    assert rows[0].split() == ["lead", "units", "delay_ps", "spacing_ps"]
    assert rows[1].split() == ["even", "0", "10.0000", "19.5000"]
    assert rows[18].split() == ["odd", "8", "18.0000", "19.5000"]
    assert rows[19].split()[0] == "tree" and rows[21].split() == ["odd", "1", "1.0000"]
    assert rows[-1].split() == ["even", "7", "-7.0000"]


# assignment of edges to trees and states, on synthetic waves

def edges_wave(time, rises, period, ramp=5e-12):
    """A differential clock, +1 after each rise and -1 half a period later, with linear edges of ramp."""
    points, levels = [], []
    for rise in sorted(rises):
        for edge, level in ((rise, 1.0), (rise + period / 2, -1.0)):
            points += [edge - ramp / 2, edge + ramp / 2]
            levels += [-level, level]
    return np.interp(time, points, levels, left=-1.0, right=-1.0)


def synthetic_replay(order, odd_base, even_base, late=(), step_ps=1.0):
    """Taps and tree outputs of a replay: tap0 rises 0.1 of a period into each cycle, each tree's edge follows it by
    its base delay and its select's phase (plus late[select] for a late path), and the output follows the leading
    tree by OUTPUT_PS plus step_ps a unit on the lagging input."""
    from measure import Waves
    from measure.compose import even_phase, odd_phase
    begins, length = replay.starts(order)
    time = np.arange(0, (length + 2) * PERIOD, 0.25e-12)
    references = [(cycle + 0.1) * PERIOD for cycle in range(length + 1)]
    rises = {"odd": [], "even": [], "strobe": []}
    for cycle, reference in enumerate(references):
        index = max([0] + [number for number, begin in enumerate(begins) if begin <= cycle])
        kind, osel, esel, units = order[index]
        odd = reference + odd_base + odd_phase(osel) * PERIOD / 16 + dict(late).get(osel, 0.0)
        even = reference + even_base + even_phase(esel) * PERIOD / 16
        rises["odd"].append(odd)
        rises["even"].append(even)
        rises["strobe"].append(min(odd, even) + replay.OUTPUT_PS * 1e-12 + units * step_ps * 1e-12)
    vectors = {}
    for name, times in (("tap0", references), ("odd", rises["odd"]), ("even", rises["even"]),
                        ("strobe_", rises["strobe"])):
        level = edges_wave(time, times, PERIOD)
        vectors[f"{name}p"], vectors[f"{name}n"] = 0.35 + 0.1 * level, 0.35 - 0.1 * level
    return Waves(time, vectors)


def test_measure_states_assigns_each_tree_and_a_late_path():
    order = replay.states()
    waves = synthetic_replay(order, 30e-12, 33e-12, late=[(5, 2e-12)])
    found = replay.measure_states(waves, order, PERIOD)
    assert len(found) == len(order)
    _, _, odd_paths, even_paths, _ = replay.composed(order, found, PERIOD)
    # odd phases lie an eighth of a period apart but for select 5, which is 2 ps late
    steps = [odd_paths[select + 1] - odd_paths[select] for select in range(7)]
    assert steps[4] == pytest.approx(PERIOD / 8 + 2e-12, abs=0.05e-12)
    assert steps[5] == pytest.approx(PERIOD / 8 - 2e-12, abs=0.05e-12)
    assert all(step == pytest.approx(PERIOD / 8, abs=0.05e-12) for index, step in enumerate(steps) if index not in (4, 5))
    # the even tree is 3 ps later than the odd one at the same phase, so a swapped pair of trees shows
    assert even_paths[0] - (odd_paths[0] - PERIOD / 16) == pytest.approx(3e-12, abs=0.05e-12)


def test_measure_states_reads_each_weight_in_both_orientations():
    order = replay.states()
    found = replay.measure_states(synthetic_replay(order, 30e-12, 33e-12, step_ps=1.5), order, PERIOD)
    _, _, _, _, states = replay.composed(order, found, PERIOD)
    for units in range(replay.UNITS + 1):
        for lead in ("even", "odd"):
            delay, _ = states[(units, lead)]
            assert delay == pytest.approx(replay.OUTPUT_PS * 1e-12 + units * 1.5e-12, abs=0.05e-12)


def test_measure_states_fails_where_an_edge_is_missing():
    order = replay.states()
    waves = synthetic_replay(order, 30e-12, 33e-12)
    cut = waves.time < 20 * PERIOD
    from measure import Waves
    short = Waves(waves.time[cut], {name: vector[cut] for name, vector in waves.vectors.items()})
    with pytest.raises(replay.BenchError):
        replay.measure_states(short, order, PERIOD)
