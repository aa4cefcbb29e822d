import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.lag import (LONGEST_LAG, dominant, fit_law, fit_step, near_lock, polynomial, retention,  # noqa: E402
                         ringing_gain, weights)

TIGHT = 1e-9
FITTED = 1e-6
STEPS = ((6.3, 1.0), (14.75, -1.0), (23.5, 1.0), (31.1, -1.0), (39.9, 1.0))


def quadratic_roots(gain, share):
    """Roots of z^2 - (1 - g (1 - f)) z + g f, the whole polynomial for a lag under a cycle."""
    middle = 1 - gain * (1 - share)
    spread = cmath.sqrt(middle ** 2 - 4 * gain * share)
    return (middle + spread) / 2, (middle - spread) / 2


def lagged_loop(gain, lag, cycles=40, preset=1.0, held=4):
    taps = weights(lag)
    control = [preset] * (held + 1)
    while len(control) < held + cycles:
        recent = control[-1:-len(taps) - 1:-1]
        control.append(control[-1] - gain * np.dot(taps, recent))
    return np.array(control[held:])


def held_control(cycles=48, samples=200):
    """Per-cycle means of a control stepped at fractional phases, alternating sign."""
    time = (np.arange(cycles * samples) + 0.5) / samples
    level = sum(size * (time >= at) for at, size in STEPS)
    return level.reshape(cycles, samples).mean(axis=1)


def pump_increments(control, gain, lag):
    taps = weights(lag)
    padded = np.concatenate([np.zeros(len(taps) - 1), control])
    return np.array([-gain * np.dot(taps, padded[n:n + len(taps)][::-1]) for n in range(len(control))])


@pytest.mark.parametrize("lag, taps, coefficients", [
    (0.0, [1.0, 0.0], [1.0, -0.5, 0.0]),
    (0.4, [0.6, 0.4], [1.0, -0.7, 0.2]),
    (1.0, [0.0, 1.0, 0.0], [1.0, -1.0, 0.5, 0.0]),
    (1.7, [0.0, 0.3, 0.7], [1.0, -1.0, 0.15, 0.35]),
])
def test_weights_and_polynomial(lag, taps, coefficients):
    np.testing.assert_allclose(weights(lag), taps, rtol=0, atol=TIGHT)
    np.testing.assert_allclose(polynomial(0.5, lag), coefficients, rtol=0, atol=TIGHT)


@pytest.mark.parametrize("lag", [-0.1, LONGEST_LAG + 0.01, math.nan])
def test_lag_out_of_range(lag):
    with pytest.raises(MeasureError):
        weights(lag)
    with pytest.raises(MeasureError):
        polynomial(0.5, lag)


@pytest.mark.parametrize("gain", [0.3, 1.4])
def test_retention_without_lag(gain):
    modulus, ringing = retention(gain, 0.0)
    assert modulus == pytest.approx(abs(1 - gain), abs=TIGHT)
    assert not ringing


@pytest.mark.parametrize("gain, lag", [(0.3, 0.4), (0.6, 0.6), (0.9, 0.1), (0.15, 0.9)])
def test_retention_under_a_cycle(gain, lag):
    roots = quadratic_roots(gain, lag)
    largest = max(roots, key=lambda root: (abs(root), root.imag))

    modulus, ringing = retention(gain, lag)
    assert modulus == pytest.approx(abs(largest), abs=TIGHT)
    assert ringing == (largest.imag != 0)
    assert dominant(gain, lag) == pytest.approx(largest, abs=TIGHT)


# least root of (1 - g + g f)^2 = 4 g f
@pytest.mark.parametrize("lag", [
    0.05,
    0.1, 0.4, 0.75, 0.99,
])
def test_ringing_gain_under_a_cycle(lag):
    assert ringing_gain(lag) == pytest.approx(1 / (1 + math.sqrt(lag)) ** 2, rel=TIGHT)


def test_ringing_gain_at_whole_cycles():
    assert ringing_gain(0.0) == math.inf
    assert ringing_gain(1.0) == pytest.approx(0.25, rel=TIGHT)


LAW_CASES = [
    (0.6, 0.0),
    (0.3, 0.35), (0.5, 0.6), (0.2, 1.0), (0.2, 1.35), (0.15, 2.2),
]


@pytest.mark.parametrize("offset", [0.0, 0.2])
@pytest.mark.parametrize("gain, lag", LAW_CASES)
def test_fit_law_lagged_loop(gain, lag, offset):
    fitted = fit_law(lagged_loop(gain, lag) + offset)
    modulus, ringing = retention(gain, lag)
    assert fitted["gain"] == pytest.approx(gain, abs=FITTED)
    assert fitted["lag"] == pytest.approx(lag, abs=FITTED)
    assert fitted["retention"] == pytest.approx(modulus, abs=FITTED)
    assert fitted["complex"] == ringing


@pytest.mark.parametrize("offset", [0.0, 0.2])
def test_fit_law_static_term(offset):
    # the law's constant is the gain times the offset
    assert fit_law(lagged_loop(0.3, 0.35) + offset)["static"] == pytest.approx(0.3 * offset, abs=FITTED)


@pytest.mark.parametrize("first, second", [(0.75, 0.2), (0.2, 0.75), (0.6, 0.25), (0.25, 0.6)])
def test_fit_law_two_modes(first, second):
    cycles = np.arange(40)
    errors = first ** cycles - 3 * second ** cycles

    # g f = r1 r2 and g (1 - f) = 1 - r1 - r2
    gain = (1 - first) * (1 - second)
    share = first * second / gain

    fitted = fit_law(errors)
    assert fitted["gain"] == pytest.approx(gain, abs=FITTED)
    assert fitted["lag"] == pytest.approx(share, abs=FITTED)
    assert fitted["retention"] == pytest.approx(max(first, second), abs=FITTED)
    assert not fitted["complex"]


@pytest.mark.parametrize("gain, lag, cycles", [
    (0.3, 0.35, 7),
    (0.2, 1.35, 8),
])
def test_fit_law_too_short(gain, lag, cycles):
    with pytest.raises(MeasureError):
        fit_law(lagged_loop(gain, lag, cycles))


@pytest.mark.parametrize("errors", [
    np.random.default_rng(7).normal(size=60),
    np.where(np.arange(40) == 12, math.nan, lagged_loop(0.3, 0.35)),
    "1.0 0.7 0.49 0.34 0.24 0.17 0.12 0.08 0.06 0.04",
    [1.0, 0.7, "x", 0.34, 0.24, 0.17, 0.12, 0.08, 0.06, 0.04],
])
def test_fit_law_garbled(errors):
    with pytest.raises(MeasureError):
        fit_law(errors)


@pytest.mark.parametrize("errors", [lagged_loop(1.5, 1.0), 1.08 ** np.arange(40)])
def test_fit_law_growing(errors):
    with pytest.raises(MeasureError):
        fit_law(errors)


@pytest.mark.parametrize("gain, lag", [
    (0.2, 0.0), (0.3, 0.45), (0.12, 1.8), (0.5, 2.65),
    (0.2, LONGEST_LAG),
])
def test_fit_step(gain, lag):
    control = held_control()
    fitted = fit_step(pump_increments(control, gain, lag), control)
    assert fitted["gain"] == pytest.approx(gain, abs=FITTED)
    assert fitted["lag"] == pytest.approx(lag, abs=FITTED)


def test_fit_step_wrong_sign():
    control = held_control()
    with pytest.raises(MeasureError):
        fit_step(-pump_increments(control, 0.3, 0.45), control)


def test_fit_step_mismatched_lengths():
    control = held_control()
    with pytest.raises(MeasureError):
        fit_step(pump_increments(control, 0.3, 0.45)[:-1], control)


def test_fit_step_still_control():
    control = held_control()
    with pytest.raises(MeasureError):
        fit_step(pump_increments(control, 0.3, 0.45), np.zeros_like(control))


def test_fit_step_garbled():
    control = held_control()
    increments = pump_increments(control, 0.3, 0.45)
    increments[20] = math.nan
    with pytest.raises(MeasureError):
        fit_step(increments, control)


# near-lock window

def settling(gain, lag, cycles=60, start=45.0, final=1.2):
    return lagged_loop(gain, lag, cycles) / lagged_loop(gain, lag, cycles)[0] * start + final


def test_near_lock_window_edges():
    errors = settling(0.25, 0.6)
    window = near_lock(errors, 15.0, 0.1)
    deviation = np.abs(errors - 1.2)
    first = int(np.argmax(deviation <= 15.0))
    last = int(np.flatnonzero(deviation >= 0.1)[-1])
    history = int(LONGEST_LAG) + 1
    assert first >= history
    assert len(window) == last - first + 1 + history
    assert window[history] == errors[first] and window[-1] == errors[last]
    assert abs(window[history] - 1.2) <= 15.0 < abs(window[history - 1] - 1.2)


def test_near_lock_fit_returns_the_loop():
    fitted = fit_law(near_lock(settling(0.25, 0.6), 15.0, 0.1))
    assert fitted["retention"] == pytest.approx(retention(0.25, 0.6)[0], abs=FITTED)


@pytest.mark.parametrize("errors, start, floor", [
    (settling(0.25, 0.6)[:10], 15.0, 0.1),
    (np.full(40, 30.0), 15.0, 0.1),
    (settling(0.25, 0.6), 0.1, 15.0),
    (np.where(np.arange(60) == 3, math.nan, settling(0.25, 0.6)), 15.0, 0.1),
])
def test_near_lock_fails(errors, start, floor):
    with pytest.raises(MeasureError):
        near_lock(errors, start, floor)
