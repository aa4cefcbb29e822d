import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from measure.linearity import (CODES, code_delays, decode, held_codes, linearity, sweep_order,  # noqa: E402
                               worst)

PERIOD = 312.5e-12
LSB = PERIOD / CODES
FULL = list(range(CODES))


def ramp(offset=3e-12, moved=None):
    """Ideal delays from an offset, with code c moved by a fraction of an LSB where moved = (c, fraction)."""
    delays = {code: (offset + code * LSB) % PERIOD for code in FULL}
    if moved:
        code, fraction = moved
        delays[code] = (delays[code] + fraction * LSB) % PERIOD
    return delays


# selector map

def selects(code):
    """Tree selects and odd units of a code, as the logic's map gives them."""
    phase, step = code // 8, code % 8
    odd_phase, even_phase = (phase + 1, phase) if phase % 2 == 0 else (phase, phase + 1)
    odd_phase, even_phase = odd_phase % 16, even_phase % 16

    def select(value):
        return ((value % 8) // 2) | (4 if value >= 8 else 0)

    units = step if phase % 2 == 0 else 8 - step
    return select(odd_phase), select(even_phase), units


def test_decode_every_code():
    assert [decode(*selects(code)) for code in FULL] == FULL


def test_decode_held_state_of_a_step_across_k0():
    # from code 7 up: every unit moves to the odd tree (phase 1) before the even tree leaves phase 0
    assert decode(0, 0, 8) == 8
    # from code 0 down: the odd tree moves to phase 15 while the weight stays on the even tree
    assert decode(7, 0, 0) == 0


def test_decode_rejects_trees_apart():
    with pytest.raises(MeasureError):
        decode(0, 2, 3)
    with pytest.raises(MeasureError):
        decode(0, 0, 9)


# linearity

def test_ideal_ramp_is_linear():
    result = linearity(ramp(), PERIOD, FULL, wrap=True)
    assert len(result["dnl"]) == CODES and len(result["inl"]) == CODES
    assert max(abs(value) for _, value in result["dnl"]) < 1e-9
    assert max(abs(value) for _, value in result["inl"]) < 1e-9


def test_one_moved_code():
    result = linearity(ramp(moved=(40, 0.3)), PERIOD, FULL, wrap=True)
    dnl = dict(result["dnl"])
    inl = dict(result["inl"])
    # the step into the code grows and the step out of it shrinks, in that order
    assert dnl[40] == pytest.approx(0.3, abs=1e-9)
    assert dnl[41] == pytest.approx(-0.3, abs=1e-9)
    assert inl[40] == pytest.approx(0.3 - 0.3 / CODES, abs=1e-9)
    assert inl[39] == pytest.approx(-0.3 / CODES, abs=1e-9)
    assert result["dnl_worst"] == pytest.approx(0.3, abs=1e-9)
    assert result["inl_worst"] == pytest.approx(0.3 - 0.3 / CODES, abs=1e-9)


def test_one_code_moved_earlier_gives_negative_signs():
    result = linearity(ramp(moved=(90, -0.45)), PERIOD, FULL, wrap=True)
    dnl = dict(result["dnl"])
    assert dnl[90] == pytest.approx(-0.45, abs=1e-9)
    assert dnl[91] == pytest.approx(0.45, abs=1e-9)
    assert result["inl_worst"] == pytest.approx(-0.45 + 0.45 / CODES, abs=1e-9)


def test_wrap_step_counts():
    result = linearity(ramp(moved=(0, 0.25)), PERIOD, FULL, wrap=True)
    dnl = dict(result["dnl"])
    assert dnl[0] == pytest.approx(0.25, abs=1e-9)
    assert dnl[1] == pytest.approx(-0.25, abs=1e-9)


def test_offset_and_wrap_of_the_delay_do_not_matter():
    for offset in (0.0, 150e-12, PERIOD - 0.5e-12):
        result = linearity(ramp(offset, moved=(127, 0.2)), PERIOD, FULL, wrap=True)
        assert dict(result["dnl"])[127] == pytest.approx(0.2, abs=1e-9)
        assert result["inl_worst"] == pytest.approx(0.2 - 0.2 / CODES, abs=1e-9)


def test_lsb_is_the_period_over_128():
    # a ramp of twice the step has one LSB of DNL everywhere and the INL of a line of slope 1
    delays = {code: (2 * code * LSB) % PERIOD for code in range(16)}
    result = linearity(delays, PERIOD, list(range(16)))
    assert all(value == pytest.approx(1.0, abs=1e-9) for _, value in result["dnl"])
    inl = dict(result["inl"])
    assert inl[0] == pytest.approx(-7.5, abs=1e-9)
    assert inl[15] == pytest.approx(7.5, abs=1e-9)


def test_partial_range():
    order = sweep_order(120, 7)
    assert order[0] == 120 and order[-1] == 7 and len(order) == 16
    delays = {code: value for code, value in ramp(moved=(2, 0.1)).items() if code in order}
    result = linearity(delays, PERIOD, order)
    assert dict(result["dnl"])[2] == pytest.approx(0.1, abs=1e-9)
    assert 120 not in dict(result["dnl"])


def test_missing_code_fails():
    delays = ramp()
    del delays[17]
    with pytest.raises(MeasureError):
        linearity(delays, PERIOD, FULL, wrap=True)


def test_garbled_inputs_fail():
    delays = ramp()
    delays[5] = math.nan
    with pytest.raises(MeasureError):
        linearity(delays, PERIOD, FULL, wrap=True)
    with pytest.raises(MeasureError):
        linearity(ramp(), -PERIOD, FULL, wrap=True)
    with pytest.raises(MeasureError):
        linearity(ramp(), PERIOD, [0, 1, 3])
    with pytest.raises(MeasureError):
        linearity(ramp(), PERIOD, list(range(10)), wrap=True)
    with pytest.raises(MeasureError):
        linearity(ramp(), PERIOD, [4])


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.3, -0.4]) == -0.4
    assert worst([-0.4, 0.3]) == -0.4
    assert worst([0.5, -0.2]) == 0.5
    assert worst([-0.2, 0.5]) == 0.5
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, math.inf])


# edges to codes

def bit_waves(time, schedule, level_high=0.7):
    """Retimed bits for a list of (start time, code)."""
    names = [f"osel{n}" for n in range(3)] + [f"esel{n}" for n in range(3)] + [f"w{n}" for n in range(8)]
    waves = {name: np.zeros_like(time) for name in names}
    for index, (start, code) in enumerate(schedule):
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else time[-1] + 1
        inside = (time >= start) & (time < stop)
        odd, even, units = selects(code)
        for n in range(3):
            waves[f"osel{n}"][inside] = level_high * ((odd >> n) & 1)
            waves[f"esel{n}"][inside] = level_high * ((even >> n) & 1)
        for n in range(8):
            waves[f"w{n}"][inside] = level_high * (n < units)
    return waves


def test_held_codes_and_settling():
    time = np.arange(0, 4000e-12, 1e-12)
    waves = bit_waves(time, [(0, 5), (1000e-12, 6), (2000e-12, 7)])
    edges = np.array([500e-12, 1100e-12, 1900e-12, 2050e-12, 3500e-12])
    codes = held_codes(time, waves, 0.35, edges, 200e-12)
    assert codes == [5, None, 6, None, 7]


def test_held_codes_fail_on_missing_or_garbled_bits():
    time = np.arange(0, 1000e-12, 1e-12)
    waves = bit_waves(time, [(0, 3)])
    broken = dict(waves)
    del broken["w3"]
    with pytest.raises(MeasureError):
        held_codes(time, broken, 0.35, [500e-12], 100e-12)
    broken = dict(waves)
    broken["w6"] = np.full_like(time, 0.7)
    with pytest.raises(MeasureError):
        held_codes(time, broken, 0.35, [500e-12], 100e-12)
    with pytest.raises(MeasureError):
        held_codes(time, waves, 0.35, [1500e-12], 100e-12)


def test_code_delays_from_edges():
    reference = np.arange(0, 20) * PERIOD + 10e-12
    # code 3 straddles the reference edge: its two edges lie 1 ps either side of it
    edges = [reference[2] + 40e-12, reference[3] + 40e-12, reference[5] - 1e-12, reference[6] + 1e-12]
    codes = [2, 2, 3, 3]
    delays = code_delays(edges, codes, reference, PERIOD)
    assert delays[2][0] == pytest.approx(40e-12, abs=1e-18)
    assert delays[2][1] == 2
    assert delays[3][0] % PERIOD == pytest.approx(0.0, abs=1e-18) or \
        delays[3][0] % PERIOD == pytest.approx(PERIOD, abs=1e-18)


def test_code_delays_keep_the_last_hold_and_skip_unsettled():
    reference = np.arange(0, 20) * PERIOD
    edges = [PERIOD + 10e-12, 2 * PERIOD + 30e-12, 3 * PERIOD + 50e-12, 4 * PERIOD + 12e-12]
    delays = code_delays(edges, [0, None, 1, 0], reference, PERIOD)
    assert delays[0][0] == pytest.approx(12e-12, abs=1e-18)
    assert delays[1][0] == pytest.approx(50e-12, abs=1e-18)


def test_code_delays_fail_on_garbled_input():
    reference = np.arange(0, 20) * PERIOD
    with pytest.raises(MeasureError):
        code_delays([PERIOD], [0, 1], reference, PERIOD)
    with pytest.raises(MeasureError):
        code_delays([PERIOD], [0], reference[::-1], PERIOD)
    with pytest.raises(MeasureError):
        code_delays([PERIOD], [0], reference, 0.0)


# the bench's code sequence

def test_parts_cover_the_turn_once():
    import selector_walk as selector

    parts = selector.parts_for(0, CODES - 1)
    kept = [code for _, codes in parts for code in codes]
    assert sorted(kept) == FULL
    assert selector.parts_for(0, 15) == [([15], list(range(16)))]
    assert selector.parts_for(20, 30)[0][0] == [20, 30]
    with pytest.raises(selector.BenchError):
        selector.parts_for(10, 100)


def test_walk_cycles_count_the_steps_across_k0():
    import selector_walk as selector

    assert selector.walk_cycles(0, 7) == 7
    assert selector.walk_cycles(0, 8) == 9
    assert selector.walk_cycles(8, 7) == 2
    assert selector.walk_cycles(0, 64) == 72
    # down from 0 through the wrap to 65: 63 steps, 8 of them across k = 0
    assert selector.walk_cycles(0, 65) == 71


def test_band_choice_follows_the_search_rule():
    import selector_walk as selector

    half = 156.25
    # band 1 is the first late one, and band 2 is early at its fast rail, so band 2 is kept
    rails = [(120, 50), (180, 70), (230, 150), (300, 200)]
    assert selector.band_choice(rails, half) == 2
    rails = [(120, 50), (180, 70), (230, 160), (300, 200)]
    assert selector.band_choice(rails, half) == 1
    with pytest.raises(selector.BenchError):
        selector.band_choice([(100, 50), (150, 80)], half)
    with pytest.raises(selector.BenchError):
        selector.band_choice([(200, 170)], half)


def test_lock_control_interpolates_a_falling_delay():
    import selector_walk as selector

    points = [(-0.5, 300.0), (0.0, 200.0), (0.5, 100.0)]
    assert selector.lock_control(points, 150.0) == pytest.approx(0.25)
    assert selector.lock_control(list(reversed(points)), 250.0) == pytest.approx(-0.25)
    with pytest.raises(selector.BenchError):
        selector.lock_control(points, 50.0)


def test_logic_trim_matches_the_rule():
    import selector_walk as selector

    assert selector.logic_trim(33, 35) == 1
    assert selector.logic_trim(10, 22) == 0
    assert selector.logic_trim(127, 78) == 31
