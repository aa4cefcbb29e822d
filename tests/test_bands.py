import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bands  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bands"


@pytest.fixture
def table():
    return bands.band_table(bands.read_characterisation(CASES / "good.json"))


def test_reference_range_of_known_bands(table):
    assert table[0]["fref_low_ghz"] == pytest.approx(2.5)
    assert table[0]["fref_high_ghz"] == pytest.approx(5.0)
    assert table[2]["fref_low_ghz"] == pytest.approx(1.0)
    assert table[2]["ratio"] == pytest.approx(2.0)


def test_delay_gain_at_each_end(table):
    assert table[0]["kdl_slow_ps_per_v"] == pytest.approx(80 / 0.3)
    assert table[0]["kdl_fast_ps_per_v"] == pytest.approx(20 / 0.3)
    assert table[2]["kdl_slow_ps_per_v"] == pytest.approx(200 / 0.3)


def test_widest_reference_range_in_both_orders(table):
    reversed_table = dict(reversed(list(table.items())))
    assert bands.summary(table) == pytest.approx((1.0, 5.0))
    assert bands.summary(reversed_table) == pytest.approx((1.0, 5.0))


def test_overlap_of_known_bands(table):
    shares = bands.overlaps(table)
    assert shares[(0, 1)] == pytest.approx(100 * (10 / 3 - 2.5) / (5 / 3))
    assert shares[(1, 2)] == pytest.approx(100 * (2.0 - 5 / 3) / 1.0)


def test_share_of_a_gap_is_negative():
    assert bands.share(1.0, 2.0, 2.5, 4.0) == pytest.approx(-50.0)
    assert bands.share(2.5, 4.0, 1.0, 2.0) == pytest.approx(-50.0)


def test_kept_ranges_with_a_window(table):
    ranges = bands.kept_ranges(table, 10.0)
    assert ranges[0] == pytest.approx((1000 / 400, 1000 / 210))
    assert ranges[2] == pytest.approx((1000 / 1020, 2.0))
    wide = bands.kept_ranges(table, 0.0)
    assert wide[0] == pytest.approx((1000 / 420, 1000 / 190))
    shares = bands.kept_overlaps(ranges)
    assert shares[(0, 1)] == pytest.approx(100 * (10 / 3 - 2.5) / (10 / 3 - 1000 / 620))


def test_kept_range_that_closes_fails(table):
    ranges = bands.kept_ranges(table, 80.0)
    with pytest.raises(MeasureError):
        bands.kept_overlaps(ranges)


def test_negative_window_fails(table):
    with pytest.raises(MeasureError):
        bands.kept_ranges(table, -1.0)


@pytest.mark.parametrize("fref, expected", [(3.2e9, 1), (2.0e9, 1), (1.5e9, 2), (0.5e9, None), (10e9, None)])
def test_search_keeps_the_band_of_the_rule(table, fref, expected):
    assert bands.search_band(table, fref, 10.0) == expected


def test_control_at_a_known_delay():
    levels, delays = [-0.3, 0.0, 0.3], [300.0, 180.0, 150.0]
    assert bands.control_for(levels, delays, 150.0) == pytest.approx(0.3)
    expected = -0.3 + 0.3 * math.log(300 / 240) / math.log(300 / 180)
    assert bands.control_for(levels, delays, 240.0) == pytest.approx(expected)
    with pytest.raises(MeasureError):
        bands.control_for(levels, delays, 100.0)


@pytest.mark.parametrize("case", ["rising.json", "no_rails.json", "garbled.json", "missing.json"])
def test_bad_characterisation_fails(case):
    with pytest.raises(MeasureError):
        bands.band_table(bands.read_characterisation(CASES / case))


def test_short_band_fails():
    data = bands.read_characterisation(CASES / "good.json")
    data["bands"][1]["delay_ps"] = data["bands"][1]["delay_ps"][:2]
    with pytest.raises(MeasureError):
        bands.band_table(data)


def test_repeated_band_fails():
    data = bands.read_characterisation(CASES / "good.json")
    data["bands"][2]["band"] = 1
    with pytest.raises(MeasureError):
        bands.band_table(data)
