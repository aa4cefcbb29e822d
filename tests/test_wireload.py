import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wireload  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wireload"
BOUNDS = {"band_low": (None, 1.6), "duty_cycle": (47, 53)}


def test_margin_against_each_kind_of_limit():
    assert wireload.margin(0.88, None, 1.6) == pytest.approx(0.72)
    assert wireload.margin(3.5, 3.2, None) == pytest.approx(0.3)
    assert wireload.margin(52.5, 47, 53) == pytest.approx(0.5)
    assert wireload.margin(47.5, 47, 53) == pytest.approx(0.5)
    assert wireload.margin(1.7, None, 1.6) == pytest.approx(-0.1)
    with pytest.raises(wireload.WireloadError):
        wireload.margin(1.0, None, None)


def test_figures_side_by_side_at_each_place():
    lines = wireload.table(wireload.values(CASES / "x1.csv"), wireload.values(CASES / "x2.csv"), BOUNDS, 2.0)
    rows = {line.split(" | ")[0].strip("| "): line for line in lines[2:]}
    assert "0.88 GHz | +0.72 | 1.1 GHz | +0.5 | -0.22" in rows["band_low"]
    assert "50.2 % | +2.8 | 52.5 % | +0.5 | -2.3" in rows["duty_cycle"]
    swapped = wireload.table(wireload.values(CASES / "x2.csv"), wireload.values(CASES / "x1.csv"), BOUNDS, 2.0)
    assert "+0.22 |" in [line for line in swapped if line.startswith("| band_low")][0]


def test_a_row_only_in_one_run_is_marked():
    lines = wireload.table(wireload.values(CASES / "x1.csv"), {}, BOUNDS, 2.0)
    assert "not run" in lines[2]


def test_garbled_or_missing_values_and_unknown_rows_fail():
    with pytest.raises(wireload.WireloadError):
        wireload.values(CASES / "garbled.csv")
    with pytest.raises(wireload.WireloadError):
        wireload.values(CASES / "absent.csv")
    with pytest.raises(wireload.WireloadError):
        wireload.table(wireload.values(CASES / "x1.csv"), {}, {"band_low": (None, 1.6)}, 2.0)


def test_limits_of_the_project_include_every_row():
    bounds = wireload.limits([ROOT / "signoff" / "strobe.limits.toml", ROOT / "signoff" / "strobe.toml"])
    assert bounds["band_low"] == (None, 1.6)
    assert bounds["duty_cycle"] == (47, 53)
    assert bounds["detector_offset"] == (None, 2.5)
