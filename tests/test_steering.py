import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.lag import weights  # noqa: E402
from measure.steering import cycle_means, open_gain, open_point, step_gain  # noqa: E402

PS = 1e-12
PERIOD = 312.5 * PS
TIME = np.arange(0, 5 * PERIOD + 1 * PS, 0.25 * PS)


def square(time, delay, period=PERIOD, edge=20 * PS):
    """A differential square wave of duty 0.5 whose rising edges cross at delay + k period."""
    phase = np.mod(time - delay + period / 4, period) - period / 4
    up = np.clip(phase / edge + 0.5, 0, 1)
    down = np.clip((phase - period / 2) / edge + 0.5, 0, 1)
    wave = 0.4 + 0.3 * (up - down)
    return wave, 1.1 - wave


def run(error, rate, ripple=0.004, swap_end=False):
    tap0p, tap0n = square(TIME, 10 * PS)
    tap8p, tap8n = square(TIME, 10 * PS + PERIOD / 2 + error)
    if swap_end:
        tap8p, tap8n = tap8n, tap8p
    vd = -0.1 + rate * TIME + ripple * np.sin(2 * np.pi * TIME / PERIOD)
    return {"tap0p": tap0p, "tap0n": tap0n, "tap8p": tap8p, "tap8n": tap8n, "vcp": 0.33 + vd / 2, "vcn": 0.33 - vd / 2}


@pytest.mark.parametrize("error", [+3 * PS, -3 * PS])
def test_open_point_error_and_rate(error):
    rate = 2e-3 / PERIOD
    found = open_point(TIME, run(error, rate), PERIOD, 2, 5)
    assert found["error_s"] == pytest.approx(error, abs=0.02 * PS)
    # whole cycles cancel the ripple, which alone would move vd by up to 4 mV
    assert found["rate_v_per_s"] == pytest.approx(rate, rel=0.01)
    assert found["spread_s"] < 0.05 * PS


def test_open_point_swapped_end_tap_fails():
    with pytest.raises(MeasureError, match="45 degrees"):
        open_point(TIME, run(3 * PS, 0.0, swap_end=True), PERIOD, 2, 5)


def test_open_point_short_run_or_missing_probe_fails():
    waves = run(0.0, 0.0)
    with pytest.raises(MeasureError, match="covers"):
        open_point(TIME, waves, PERIOD, 2, 8)
    del waves["vcn"]
    with pytest.raises(MeasureError, match="vcn"):
        open_point(TIME, waves, PERIOD, 2, 5)
    with pytest.raises(MeasureError, match="no whole cycles"):
        open_point(TIME, run(0.0, 0.0), PERIOD, 3, 3)


def points(line_ps_per_mv=-0.45, pump_mv_per_ps=0.48, shared_mv=-3.0, controls=(-0.16, -0.14, -0.12)):
    lock = -0.14
    found = []
    for vd in controls:
        error = line_ps_per_mv * (vd - lock) * 1e3 * PS
        change = (pump_mv_per_ps * error / PS + shared_mv) * 1e-3
        found.append({"vd": vd, "error_s": error, "rate_v_per_s": change / PERIOD})
    return found


def test_open_gain_known_slopes_in_both_orders():
    for order in (1, -1):
        found = open_gain(points()[::order], PERIOD)
        assert found["line_s_per_v"] == pytest.approx(-0.45e-9, rel=1e-6)
        assert found["pump_v_per_s"] == pytest.approx(0.48e9, rel=1e-6)
        # the shared offset of every change drops out of the loop gain
        assert found["loop_gain"] == pytest.approx(0.45 * 0.48, rel=1e-6)
    steeper = open_gain(points(line_ps_per_mv=-0.9), PERIOD)
    assert steeper["loop_gain"] == pytest.approx(2 * 0.45 * 0.48, rel=1e-6)


def test_open_gain_positive_feedback_or_one_control_fails():
    with pytest.raises(MeasureError, match="with its error"):
        open_gain(points(pump_mv_per_ps=-0.48), PERIOD)
    with pytest.raises(MeasureError, match="two or more"):
        open_gain(points()[:1], PERIOD)
    with pytest.raises(MeasureError, match="one control"):
        open_gain(points(controls=(-0.14, -0.14)), PERIOD)


# the step bench's schedule: one step a spacing, each at its own phase of the cycle, with a ramp of a few ps
SKIP, SPACING, RAMP = 2, 4, 5 * PS
PHASES, LEVELS = (0.125, 0.375, 0.625, 0.875), (1, 0, -1, 0)
CYCLES = SKIP + len(PHASES) * SPACING


def grid(spacing, extra=()):
    """Time points every spacing up to the run's end, with the cycle boundaries and extra corners among them, as
    ngspice's breakpoints put them."""
    points = np.arange(0, CYCLES * PERIOD, spacing)
    return np.unique(np.concatenate([points, np.arange(CYCLES + 1) * PERIOD, extra]))


def step_runs(gain, lag, dv=4e-3, ripple_shift=0.0):
    """The stepped and unstepped runs of a pump whose output's cycle means follow the lagged law exactly, with a
    settling drift and a ripple shared by both runs, each on its own time points. Within each cycle the output
    also carries a shape of no area, ripple_shift times the cycle's change, which is largest at the cycle's
    boundaries."""
    corners_t, corners_v, level = [0.0], [0.0], 0
    means = np.zeros(CYCLES)
    for index, (phase, new) in enumerate(zip(PHASES, LEVELS)):
        cycle = SKIP + index * SPACING
        centre = (cycle + phase) * PERIOD
        corners_t += [centre - RAMP / 2, centre + RAMP / 2]
        corners_v += [level * dv, new * dv]
        # a ramp even about its centre holds the same area as a jump there
        means[cycle] = level * dv * phase + new * dv * (1 - phase)
        means[cycle + 1:] = new * dv
        level = new
    taps = weights(lag)
    seen = np.array([sum(w * (means[n - k] if n >= k else 0.0) for k, w in enumerate(taps)) for n in range(CYCLES)])
    drift = -1.9e-3 * np.exp(-np.arange(CYCLES) / 5) - 0.4e-3

    def run(time, moved, control):
        levels = np.concatenate([[-0.14], -0.14 + np.cumsum(moved)])
        cycle = np.minimum((time // PERIOD).astype(int), CYCLES - 1)
        share = time / PERIOD - cycle
        vd = levels[cycle] + ripple_shift * moved[cycle] * np.cos(2 * np.pi * share)
        vd = vd + 0.004 * np.sin(2 * np.pi * time / PERIOD + 0.3)
        held = -0.14 + control(time)
        return time, {"hp": 0.35 + held / 2, "hn": 0.35 - held / 2, "vcp": 0.33 + vd / 2, "vcn": 0.33 - vd / 2}

    stepped = run(grid(0.5 * PS, corners_t), drift - gain * seen, lambda time: np.interp(time, corners_t, corners_v))
    unstepped = run(grid(0.7 * PS), drift, np.zeros_like)
    return stepped, unstepped


def test_cycle_means():
    time = grid(0.5 * PS, [1.2 * PERIOD, 1.2 * PERIOD + RAMP])
    wave = np.interp(time, [0, 1.2 * PERIOD, 1.2 * PERIOD + RAMP], [0, 0, 1])
    means = cycle_means(time, wave, PERIOD, 0, 3)
    assert means == pytest.approx([0, 0.8 - RAMP / 2 / PERIOD, 1], abs=1e-9)


@pytest.mark.parametrize("gain, lag", [(0.217, 0.0), (0.217, 0.6), (0.1, 1.3), (0.35, 2.2)])
def test_step_gain_known_gain_and_lag(gain, lag):
    runs = step_runs(gain, lag)
    for start in (0, SKIP):
        found = step_gain(*runs, PERIOD, start, CYCLES)
        # within 2% and 0.03 cycles, where a factor of 2 or half a cycle would be far outside
        assert found["gain"] == pytest.approx(gain, rel=0.02)
        assert found["lag"] == pytest.approx(lag, abs=0.03)
        assert found["lag_s"] == pytest.approx(found["lag"] * PERIOD)
        assert found["residual_share"] < 0.02
        record = found["record"]
        assert record["cycle"] == list(range(start, CYCLES - 1))
        assert max(record["control"]) == pytest.approx(4e-3) and min(record["control"]) == pytest.approx(-4e-3)
        # the runs' levels jump at the boundaries and are written on different time points, so their means differ
        # by a few uV, about 1% of a cycle's change after a step
        assert record["increments"][:SKIP - start] == pytest.approx([0] * (SKIP - start), abs=5e-6)


def test_step_gain_swapped_runs_fail():
    stepped, unstepped = step_runs(0.217, 0.6)
    # the pump's outputs of the two runs exchanged: vd moves with the control
    pump = ("vcp", "vcn")
    exchanged = ((stepped[0], {**stepped[1], **{name: np.interp(stepped[0], unstepped[0], unstepped[1][name])
                                                   for name in pump}}),
                 (unstepped[0], {**unstepped[1], **{name: np.interp(unstepped[0], stepped[0], stepped[1][name])
                                                   for name in pump}}))
    with pytest.raises(MeasureError, match="gain -0.2"):
        step_gain(*exchanged, PERIOD, SKIP, CYCLES)
    # the whole runs exchanged: the unstepped run's control moves
    with pytest.raises(MeasureError, match="swapped"):
        step_gain(unstepped, stepped, PERIOD, SKIP, CYCLES)


def test_step_gain_missing_probe_or_short_run_fails():
    stepped, unstepped = step_runs(0.217, 0.6)
    with pytest.raises(MeasureError, match="covers"):
        step_gain(stepped, unstepped, PERIOD, SKIP, CYCLES + 1)
    del unstepped[1]["hn"]
    with pytest.raises(MeasureError, match="no hn in the unstepped run"):
        step_gain(stepped, unstepped, PERIOD, SKIP, CYCLES)


def test_step_gain_takes_cycle_means_not_boundary_samples():
    # a shape of no area within each cycle, as large as the change at the boundaries, leaves the fit alone
    plain = step_gain(*step_runs(0.217, 0.6, ripple_shift=0.0), PERIOD, SKIP, CYCLES)
    shaped = step_gain(*step_runs(0.217, 0.6, ripple_shift=2.0), PERIOD, SKIP, CYCLES)
    assert shaped["gain"] == pytest.approx(plain["gain"], rel=0.01)
    assert shaped["lag"] == pytest.approx(plain["lag"], abs=0.02)
