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
