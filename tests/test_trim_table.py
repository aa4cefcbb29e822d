import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import trim_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim_table"


def corner(line="line.json", pump="pump.json", rc="rc.json", window=4.45, name="tt"):
    load = lambda path: json.loads((CASES / path).read_text())  # noqa: E731
    return trim_table.Corner(name, load(line), load(pump), load(rc), window)


def closed_form(band, fref, scale):
    """The case's line falls as exp(-2 vd) from 100 ps x 1.3^band, ibias is 90 + 100 vd uA, Icp/ibias is
    (8 + trim) / 64 / 1.3^band, the steering is full, C is 100 fF and t_rc is 60 ns."""
    period = 1 / fref
    vd = -math.log(period / 2 / (100e-12 * 1.3 ** band)) / 2
    count = math.ceil(60e-9 / (4 * period))
    trim = min(31, max(0, ((count * scale + 64) >> 7) - 8))
    icp = (8 + trim) / 64 / 1.3 ** band * (90 + 100 * vd) * 1e-6
    keep = 1 - 4 * icp * period / 1e-13
    return 2 * math.pi / -math.log(keep), trim, count


@pytest.mark.parametrize("band,fref,scale", [(1, 3.2e9, 60), (2, 1.7e9, 57), (1, 2.0e9, 200), (3, 1.3e9, 10)])
def test_known_bandwidth(band, fref, scale):
    found = trim_table.fref_over_bw(corner(), band, fref, scale)
    expected, trim, count = closed_form(band, fref, scale)
    assert found["trim"] == trim and found["count"] == count
    assert found["fref_over_bw"] == pytest.approx(expected, rel=1e-4)


def test_twice_the_capacitance_halves_the_gain():
    data = json.loads((CASES / "pump.json").read_text())
    data["c_farad"] = 2e-13
    wide = trim_table.Corner("tt", json.loads((CASES / "line.json").read_text()), data,
                             json.loads((CASES / "rc.json").read_text()), 4.45)
    one = trim_table.fref_over_bw(corner(), 1, 3.2e9, 60)
    two = trim_table.fref_over_bw(wide, 1, 3.2e9, 60)
    assert -math.log(two["retention"]) == pytest.approx(-math.log(1 - (1 - one["retention"]) / 2), rel=1e-9)
    assert two["fref_over_bw"] > 1.9 * one["fref_over_bw"]


def test_reversed_sign_is_unstable():
    data = json.loads((CASES / "pump.json").read_text())
    data["sign"] = -1
    flipped = trim_table.Corner("tt", json.loads((CASES / "line.json").read_text()), data,
                                json.loads((CASES / "rc.json").read_text()), 4.45)
    assert math.isinf(trim_table.fref_over_bw(flipped, 1, 3.2e9, 60)["fref_over_bw"])


def test_rules_of_the_logic():
    assert trim_table.rc_count(60e-9, 312.5e-12) == 48
    assert trim_table.rc_count(60.1e-9, 312.5e-12) == 49
    assert trim_table.trim_of(48, 40) == 7
    assert trim_table.trim_of(48, 0) == 0
    assert trim_table.trim_of(100, 255) == 31
    assert trim_table.trim_of(24, 64) == 4


def test_kept_band_follows_the_search():
    line = corner().line
    half = 156.25e-12
    first = next(band for band in range(6) if line.longest(band) > half + 4.45e-12)
    kept = trim_table.kept_band(line, 2 * half, 4.45e-12)
    assert kept in (first, first + 1)
    if line.shortest(first + 1) < half - 4.45e-12:
        assert kept == first + 1
    assert trim_table.kept_band(line, 1e-9 / 30, 4.45e-12) is None


def test_choice_lands_near_the_target():
    values, notes, rows, _ = trim_table.table([corner()], "tt")
    for band in (1, 2):
        assert notes[band]["geometric_mean"] == pytest.approx(35, rel=0.08)
        near = [trim_table.fref_over_bw(corner(), band, ghz * 1e9, values[band])["fref_over_bw"]
                for ghz in notes[band]["centres_ghz"].values()]
        assert all(value == pytest.approx(notes[band]["geometric_mean"], rel=1e-9) for value in near)


def test_worst_in_both_orders():
    rows = [{"judged": True, "fref_over_bw": value, "corner": "tt", "band": 1, "fref_ghz": 2.0} for value in (31, 22, 48)]
    rows.append({"judged": False, "fref_over_bw": 90, "corner": "tt", "band": 5, "fref_ghz": 0.6})
    forward, backward = trim_table.worst(rows), trim_table.worst(list(reversed(rows)))
    assert forward[0]["fref_over_bw"] == backward[0]["fref_over_bw"] == 22
    assert forward[1]["fref_over_bw"] == backward[1]["fref_over_bw"] == 48
    with pytest.raises(trim_table.TableError):
        trim_table.worst([{**rows[0], "fref_over_bw": math.inf}])


def test_curve_is_exact_on_a_line_and_monotone():
    curve = trim_table.Curve([-1, 0, 1, 2], [3, 1, -1, -3])
    assert curve.value(0.5) == pytest.approx(0) and curve.slope(1.7) == pytest.approx(-2)
    bent = trim_table.Curve([0, 1, 2, 3], [10, 9, 2, 1.5])
    samples = [bent.value(x / 50) for x in range(151)]
    assert all(later <= earlier + 1e-12 for earlier, later in zip(samples, samples[1:]))


@pytest.mark.parametrize("kind,name", [("line", "line_five_bands.json"), ("line", "line_rising.json"),
                                       ("pump", "pump_truncated.json"), ("line", "missing.json")])
def test_bad_inputs_fail(kind, name):
    with pytest.raises(SystemExit) as failure:
        arguments = {"line": "line.json", "pump": "pump.json", "rc": "rc.json", kind: name}
        trim_table.main([f"--{key}=tt={CASES / value}" for key, value in arguments.items()] + ["--window", "tt=4.45"])
    assert "trim_table.py" in str(failure.value.code)


def test_missing_corner_input_fails():
    with pytest.raises(SystemExit):
        trim_table.main(["--line", f"tt={CASES / 'line.json'}", "--pump", f"tt={CASES / 'pump.json'}",
                         "--window", "tt=4.45"])


def test_garbled_numbers_fail():
    data = json.loads((CASES / "pump.json").read_text())
    data["steer_gain"] = "full"
    with pytest.raises(trim_table.TableError):
        trim_table.Pump(data)
    data = json.loads((CASES / "line.json").read_text())
    data["ibias_ua"][2] = float("nan")
    with pytest.raises(trim_table.TableError):
        trim_table.Line(data)
