import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.spread import budget, group_of, lock_shift, seed_sigma, spread  # noqa: E402

GROUPS = [("limiter", r"[ab]:Nl[pn]"), ("core pairs", r"[ab]:N[ab][12]"), ("pump", r"pump:.*")]
PERIOD = 312.5e-12


def test_root_sum_of_squares_by_group():
    found = spread({"a:Nlp": 3e-12, "a:Nln": -4e-12, "b:Na1": 1e-12, "pump:Nsap": 2e-12}, GROUPS)
    assert found["sigma"] == pytest.approx(math.sqrt(9 + 16 + 1 + 4) * 1e-12)
    assert found["groups"]["limiter"] == pytest.approx(5e-12)
    assert found["groups"]["core pairs"] == pytest.approx(1e-12)
    assert list(found["groups"]) == ["limiter", "pump", "core pairs"]


def test_the_largest_group_leads_in_either_order():
    first = spread({"a:Nlp": 1e-12, "pump:Nsap": 2e-12}, GROUPS)
    second = spread({"a:Nlp": 2e-12, "pump:Nsap": 1e-12}, GROUPS)
    assert list(first["groups"]) == ["pump", "limiter"]
    assert list(second["groups"]) == ["limiter", "pump"]
    assert first["sigma"] == pytest.approx(second["sigma"])


def test_a_missing_unexpected_or_ungrouped_device_fails():
    with pytest.raises(MeasureError):
        spread({"a:Nlp": 1e-12}, GROUPS, expected=["a:Nlp", "a:Nln"])
    with pytest.raises(MeasureError):
        spread({"a:Nlp": 1e-12, "a:Nln": 1e-12}, GROUPS, expected=["a:Nlp"])
    with pytest.raises(MeasureError):
        spread({"a:Nxx": 1e-12}, GROUPS)
    with pytest.raises(MeasureError):
        spread({}, GROUPS)
    with pytest.raises(MeasureError):
        spread({"a:Nlp": math.nan}, GROUPS)
    assert group_of("pump:Nsap", GROUPS) == "pump"


def test_seed_sigma_is_the_sample_deviation():
    found = seed_sigma([1.0, 2.0, 3.0, 6.0])
    assert found["mean"] == pytest.approx(3.0)
    assert found["sigma"] == pytest.approx(math.sqrt((4 + 1 + 0 + 9) / 3))
    with pytest.raises(MeasureError):
        seed_sigma([1.0, 2.0])
    with pytest.raises(MeasureError):
        seed_sigma([1.0, 2.0, math.inf])


def test_lock_shift_from_error_and_rate():
    # a pump of 0.5 mV a cycle per ps: a rate of +1 mV a cycle more moves the lock 2 ps the other way
    slope = 0.5e-3 / 1e-12
    nominal = {"error_s": 1e-12, "rate_v_per_s": 0.0}
    assert lock_shift(nominal, {"error_s": 1e-12, "rate_v_per_s": 1e-3 / PERIOD}, slope, PERIOD) \
        == pytest.approx(-2e-12)
    assert lock_shift(nominal, {"error_s": 1.5e-12, "rate_v_per_s": 0.0}, slope, PERIOD) == pytest.approx(0.5e-12)
    # a pump of the other sign turns the shift
    assert lock_shift(nominal, {"error_s": 1e-12, "rate_v_per_s": 1e-3 / PERIOD}, -slope, PERIOD) \
        == pytest.approx(2e-12)
    with pytest.raises(MeasureError):
        lock_shift(nominal, {"error_s": 1e-12}, slope, PERIOD)
    with pytest.raises(MeasureError):
        lock_shift(nominal, nominal, 0.0, PERIOD)


def test_budget_adds_three_sigma_of_the_root_sum():
    assert budget(-0.5, 0.15, {"detectors": 0.3, "pump": 0.4}) == pytest.approx(0.5 + 0.15 + 1.5)
    with pytest.raises(MeasureError):
        budget(0.5, 0.15, {})
    with pytest.raises(MeasureError):
        budget(0.5, 0.15, {"pump": -0.1})


CELL = """.subckt cell a b vdd vss
Nx1 b a vss vss nmos_lvt nfin=4 l=42n $ input
Nx2 b a vdd vdd pmos_lvt nfin=16 l=42n
rl b vss 1k
.ends cell
"""


def test_one_device_shifted_and_the_sigmas():
    assert mismatch.devices(CELL, "cell") == [("Nx1", pytest.approx(0.005)), ("Nx2", pytest.approx(0.0025))]
    text = mismatch.shifted(CELL, "cell", "Nx2", 2.5e-3, "_s")
    assert ".subckt cell_s a b vdd vss" in text and ".ends cell_s" in text
    assert "Nx2 b a vdd vdd pmos_lvt nfin=16 l=42n delvtrand=2.5000e-03" in text
    assert "Nx1 b a vss vss nmos_lvt nfin=4 l=42n $ input" in text
    with pytest.raises(mismatch.MismatchError):
        mismatch.shifted(CELL, "cell", "Nx3", 1e-3, "_s")
    with pytest.raises(mismatch.MismatchError):
        mismatch.devices(CELL, "nocell")
