import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.steering import open_gain, open_point  # noqa: E402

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
