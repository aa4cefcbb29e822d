import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.compose import compose, die_error, even_phase, odd_phase, settling, tap_split  # noqa: E402
from measure.linearity import CODES, linearity, sweep_order  # noqa: E402

PERIOD = 312.5e-12
LSB = PERIOD / CODES
PHASE = PERIOD / 16


def table(late=None, offset_odd=0.0, base=40e-12):
    """Ideal trees and interpolator, with one tree path late by late = (tree, select, seconds), and the states led by
    the odd tree offset_odd later."""
    odd = {select: odd_phase(select) * PHASE for select in range(8)}
    even = {select: even_phase(select) * PHASE for select in range(8)}
    if late:
        tree, select, seconds = late
        (odd if tree == "odd" else even)[select] += seconds
    states = {}
    for units in range(9):
        states[(units, "even")] = (base + units / 8 * PHASE, PHASE)
        states[(units, "odd")] = (base + offset_odd + (8 - units) / 8 * PHASE, PHASE)
    return odd, even, states


def figures(odd, even, states):
    delays = compose(odd, even, states, PERIOD)
    return linearity(delays, PERIOD, sweep_order(0, CODES - 1), wrap=True)


def test_ideal_table_is_linear():
    found = figures(*table())
    assert abs(found["dnl_worst"]) < 1e-9 and abs(found["inl_worst"]) < 1e-9


def test_orientation_offset_gives_known_dnl_and_inl():
    found = figures(*table(offset_odd=0.5 * LSB))
    dnl = dict(found["dnl"])
    inl = dict(found["inl"])
    # odd phases lead codes 8 to 15, 24 to 31, ...: half an LSB late
    assert dnl[8] == pytest.approx(0.5, abs=1e-9) and dnl[16] == pytest.approx(-0.5, abs=1e-9)
    assert inl[8] == pytest.approx(0.25, abs=1e-9) and inl[0] == pytest.approx(-0.25, abs=1e-9)


def test_one_late_path_spreads_over_its_neighbours():
    # odd select 0 holds phase 1, which leads codes 8 to 15 and lags codes 0 to 7
    found = figures(*table(late=("odd", 0, LSB)))
    dnl = dict(found["dnl"])
    inl = dict(found["inl"])
    assert all(dnl[code] == pytest.approx(1 / 8, abs=1e-9) for code in range(1, 9))
    assert all(dnl[code] == pytest.approx(-1 / 8, abs=1e-9) for code in range(9, 17))
    assert inl[8] == pytest.approx(1 - 1 / 16, abs=1e-9)
    assert found["inl_worst"] == pytest.approx(1 - 1 / 16, abs=1e-9)


def test_worst_takes_the_larger_magnitude_in_both_orders():
    # a path 1 LSB late and another 2 LSB early: the early one is the worst INL, whichever comes first
    for first, second in ((("odd", 0, LSB), ("even", 5, -2 * LSB)), (("even", 5, -2 * LSB), ("odd", 0, LSB))):
        odd, even, states = table(late=first)
        tree, select, seconds = second
        (odd if tree == "odd" else even)[select] += seconds
        found = figures(odd, even, states)
        assert found["inl_worst"] < -1.5


def test_missing_path_or_state_or_garbled_fails():
    odd, even, states = table()
    del odd[3]
    with pytest.raises(MeasureError, match="odd tree path"):
        compose(odd, even, states, PERIOD)
    odd, even, states = table()
    del states[(4, "even")]
    with pytest.raises(MeasureError, match="interpolator state"):
        compose(odd, even, states, PERIOD)
    odd, even, states = table()
    states[(2, "odd")] = (float("nan"), PHASE)
    with pytest.raises(MeasureError, match="not finite"):
        compose(odd, even, states, PERIOD)
    odd, even, states = table()
    even[1] = odd[0] - 1e-12
    with pytest.raises(MeasureError, match="does not lag"):
        compose(odd, even, states, PERIOD)


def differential(time, rise_at, fall_at, period, edge=15e-12):
    """A wave high from each rise_at + k period to fall_at + k period."""
    phase = np.mod(time - rise_at + period / 4, period) - period / 4
    high = fall_at - rise_at
    up = np.clip(phase / edge + 0.5, 0, 1)
    down = np.clip((phase - high) / edge + 0.5, 0, 1)
    wave = 0.4 + 0.3 * (up - down)
    return wave, 1.1 - wave


def test_split_of_known_edges_and_a_swapped_tap():
    time = np.arange(0, 4 * PERIOD, 0.2e-12)
    waves = {}
    waves["tap0p"], waves["tap0n"] = differential(time, 20e-12, 20e-12 + PERIOD / 2, PERIOD)
    waves["tap8p"], waves["tap8n"] = differential(time, 20e-12 + PERIOD / 2 + 2e-12, 20e-12 + PERIOD - 1e-12, PERIOD)
    found = tap_split(time, waves, PERIOD)
    assert found["rise_s"] == pytest.approx(2e-12, abs=0.02e-12)
    assert found["fall_s"] == pytest.approx(-1e-12, abs=0.02e-12)
    assert found["split_s"] == pytest.approx(3e-12, abs=0.03e-12)
    assert found["error_s"] == pytest.approx(0.5e-12, abs=0.02e-12)
    waves["tap8p"], waves["tap8n"] = waves["tap8n"], waves["tap8p"]
    with pytest.raises(MeasureError, match="45 degrees"):
        tap_split(time, waves, PERIOD)
    del waves["tap0n"]
    with pytest.raises(MeasureError, match="tap0n"):
        tap_split(time, waves, PERIOD)


def test_settling_bound_and_missing_second_edge():
    first = {"a": 10e-12, "b": 20e-12}
    found = settling(first, {"a": 10.1e-12, "b": 19.7e-12}, 0.5e-12)
    assert found["state"] == "b" and found["worst_s"] == pytest.approx(-0.3e-12)
    with pytest.raises(MeasureError, match="beyond"):
        settling(first, {"a": 10.1e-12, "b": 19.0e-12}, 0.5e-12)
    with pytest.raises(MeasureError, match="no second edge"):
        settling(first, {"a": 10.1e-12}, 0.5e-12)


def test_die_error_takes_the_largest_rising_edge_in_both_orders():
    assert die_error({"one": 1.2e-12, "two": -2.5e-12, "three": 2.4e-12}) == ("two", -2.5e-12)
    assert die_error({"one": -2.4e-12, "two": 2.5e-12, "three": 1.2e-12}) == ("two", 2.5e-12)
    # the worst die first, then last, with a close second of the other sign
    assert die_error({"one": -3.1e-12, "two": 3.0e-12, "three": 0.4e-12}) == ("one", -3.1e-12)
    assert die_error({"one": 0.4e-12, "two": 3.0e-12, "three": -3.1e-12}) == ("three", -3.1e-12)
    with pytest.raises(MeasureError):
        die_error({})
    with pytest.raises(MeasureError):
        die_error({"one": 1e-12, "two": float("nan")})
    with pytest.raises(MeasureError):
        die_error({"one": None})
