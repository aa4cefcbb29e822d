import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import trim_table  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import selector_walk  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim_table"


def load(name):
    return json.loads((CASES / name).read_text())


def corner(line="line.json", pump="pump.json", rc="rc.json", window=4.45, step="step.json", name="tt"):
    return trim_table.Corner(name, load(line), load(pump), load(rc), window,
                             step if isinstance(step, dict) else load(step))


def arguments(**given):
    files = {"line": "line.json", "pump": "pump.json", "rc": "rc.json", "step": "step.json", **given}
    return [f"--{key}=tt={CASES / value}" for key, value in files.items()] + ["--window", "tt=4.45"]


def law(band, trim, vd):
    """The case's line falls as exp(-2 vd) from 100 ps x 1.3^band, ibias is 90 + 100 vd uA, Icp/ibias is
    (8 + trim) / 64 / 1.3^band and C is 100 fF."""
    delay = 100e-12 * 1.3 ** band * math.exp(-2 * vd)
    icp = (8 + trim) / 64 / 1.3 ** band * (90 + 100 * vd) * 1e-6
    return 4 * icp * 2 * delay / 1e-13


def lagged_retention(gain, lag):
    """Largest root of z^2 - (1 - g (1 - f)) z + g f, for a lag below one cycle."""
    linear, constant = 1 - gain * (1 - lag), gain * lag
    discriminant = linear ** 2 - 4 * constant
    if discriminant < 0:
        return math.sqrt(constant), True
    return max(abs(linear + math.sqrt(discriminant)), abs(linear - math.sqrt(discriminant))) / 2, False


def closed_form(band, fref, scale, step="step.json"):
    """fref / f_bw of the case with t_rc = 60 ns, the steering ratio and lag straight by period between the
    step points and held past them."""
    points = sorted(load(step)["points"], key=lambda point: 1 / point["fref"])
    periods = [1 / point["fref"] for point in points]
    ratios = [point["gain"] / law(point["band"], point["trim"], point["vd"]) for point in points]
    lags = [point["lag"] for point in points]
    period = 1 / fref
    share = min(1.0, max(0.0, (period - periods[0]) / (periods[1] - periods[0])))
    ratio = ratios[0] + share * (ratios[1] - ratios[0])
    lag = lags[0] + share * (lags[1] - lags[0])
    vd = -math.log(period / 2 / (100e-12 * 1.3 ** band)) / 2
    count = math.ceil(60e-9 / (4 * period))
    trim = min(31, max(0, ((count * scale + 64) >> 7) - 8))
    gain = ratio * law(band, trim, vd)
    keep, ringing = lagged_retention(gain, lag)
    return {"fref_over_bw": 2 * math.pi / -math.log(keep), "trim": trim, "count": count, "gain": gain, "lag": lag,
            "complex": ringing}


@pytest.mark.parametrize("band,fref,scale", [(1, 3.2e9, 60), (2, 1.7e9, 57), (1, 2.0e9, 200), (3, 1.3e9, 10),
                                             (1, 2.4e9, 44)])
def test_known_bandwidth_with_a_lag(band, fref, scale):
    found = trim_table.fref_over_bw(corner(), band, fref, scale)
    expected = closed_form(band, fref, scale)
    assert found["trim"] == expected["trim"] and found["count"] == expected["count"]
    assert found["gain"] == pytest.approx(expected["gain"], rel=1e-4)
    assert found["lag"] == pytest.approx(expected["lag"], rel=1e-9)
    assert found["complex"] == expected["complex"]
    assert found["fref_over_bw"] == pytest.approx(expected["fref_over_bw"], rel=1e-4)


def test_lag_lowers_the_retention():
    still = load("step.json")
    for point in still["points"]:
        point["lag"] = 0.0
    held = trim_table.fref_over_bw(corner(step=still), 1, 3.2e9, 44)
    lagged = trim_table.fref_over_bw(corner(), 1, 3.2e9, 44)
    assert held["retention"] == pytest.approx(1 - held["gain"], rel=1e-9)
    assert lagged["gain"] == pytest.approx(held["gain"], rel=1e-12)
    assert lagged["retention"] == pytest.approx(lagged_retention(lagged["gain"], 0.7)[0], rel=1e-9)
    assert lagged["retention"] < held["retention"] - 0.03


def test_held_gain_follows_the_step_bench():
    doubled = load("step.json")
    for point in doubled["points"]:
        point["gain"] *= 2
    one = trim_table.fref_over_bw(corner(), 1, 3.2e9, 44)
    two = trim_table.fref_over_bw(corner(step=doubled), 1, 3.2e9, 44)
    assert two["gain"] == pytest.approx(2 * one["gain"], rel=1e-12)

    # the bench's gain already holds the pump's capacitance, so C cancels
    wide = load("pump.json")
    wide["c_farad"] = 2e-13
    same = trim_table.fref_over_bw(trim_table.Corner("tt", load("line.json"), wide, load("rc.json"), 4.45,
                                                     load("step.json")), 1, 3.2e9, 44)
    assert same["gain"] == pytest.approx(one["gain"], rel=1e-12)


def test_reversed_sign_fails():
    flipped = load("pump.json")
    flipped["sign"] = -1
    with pytest.raises(trim_table.TableError, match="sign"):
        trim_table.Corner("tt", load("line.json"), flipped, load("rc.json"), 4.45, load("step.json"))


@pytest.mark.parametrize("reverse", [False, True])
def test_ratio_and_lag_straight_between_points_by_period(reverse):
    data = load("step.json")
    if reverse:
        data["points"].reverse()
    step = corner(step=data).step
    fast, slow = (1 / 3.2e9, 0.1202 / law(1, 3, -0.092), 0.7), (1 / 1.7e9, 0.1301 / law(2, 4, -0.277), 0.4)
    assert fast[1] == pytest.approx(0.9, abs=1e-3) and slow[1] == pytest.approx(0.8, abs=1e-3)
    for share in (0.0, 0.25, 0.5, 1.0):
        period = fast[0] + share * (slow[0] - fast[0])
        assert step.ratio(period) == pytest.approx(fast[1] + share * (slow[1] - fast[1]), rel=1e-9)
        assert step.lag(period) == pytest.approx(fast[2] + share * (slow[2] - fast[2]), rel=1e-9)

    # by period, not by frequency: 2.45 GHz lies 0.379 of the way in period, 0.5 in frequency
    assert step.lag(1 / 2.45e9) == pytest.approx(0.7 - 0.3 * (1 / 2.45e9 - fast[0]) / (slow[0] - fast[0]), rel=1e-9)
    assert step.lag(1 / 2.45e9) > 0.58
    for period, ends in ((1 / 6e9, fast), (1 / 0.5e9, slow)):
        assert step.ratio(period) == pytest.approx(ends[1], rel=1e-12) and step.lag(period) == ends[2]


def test_step_points_at_one_reference_fail():
    data = load("step.json")
    data["points"][1] = {**data["points"][0], "gain": 0.15}
    with pytest.raises(trim_table.TableError, match="different references"):
        corner(step=data)


def test_clamped_trim_caught_at_both_ends():
    # 48 counts at 3.2 GHz: scale 20 gives m - 8 = 0, 19 gives -1, 105 gives 31 and 106 gives 32
    tt = corner()
    clamped = lambda scale: [reason for reason in trim_table.judge(tt, 1, 3.2e9, scale)["failures"]  # noqa: E731
                             if "clamped" in reason]
    assert clamped(20) == [] and clamped(105) == []
    assert clamped(19) == ["trim clamped at 0 from m - 8 = -1"]
    assert clamped(106) == ["trim clamped at 31 from m - 8 = 32"]
    assert clamped(0) == ["trim clamped at 0 from m - 8 = -8"]
    assert trim_table.judge(tt, 1, 3.2e9, 19, inside=False)["failures"] == []


def test_complex_root_and_ringing_caught():
    # at 3.2 GHz and lag 0.7 the root turns complex at a held gain of 0.2964
    tt = corner()
    calm, ringing, complex_root = (trim_table.judge(tt, 1, 3.2e9, scale) for scale in (50, 64, 80))
    assert trim_table.ringing_gain(0.7) == pytest.approx(0.29644, rel=1e-4)
    assert calm["gain"] < 0.8 * 0.2964 < ringing["gain"] < 0.2964 < complex_root["gain"]
    assert calm["failures"] == []
    assert len(ringing["failures"]) == 1 and "above 0.8 of the ringing gain 0.2964" in ringing["failures"][0]
    assert not ringing["complex"] and complex_root["complex"]
    assert any(reason.startswith("complex dominant root") for reason in complex_root["failures"])


def test_undecided_ringing_gain_fails():
    row = {"judged": True, "gain": 0.1, "lag": 0.05, "wanted_trim": 5, "retention": 0.9, "complex": False,
           "ringing_gain": math.inf}
    assert trim_table.failures(row) == ["no ringing gain found at a lag of 0.050 cycles"]
    assert trim_table.failures({**row, "lag": 0.0}) == []
    assert trim_table.failures({"judged": True, "fref_over_bw": math.nan}) == ["the band does not lock here"]


def test_choice_skips_complex_roots():
    tt = corner()
    scale, _ = trim_table.choose([tt], 1, [3.2e9], target=10)
    assert not trim_table.fref_over_bw(tt, 1, 3.2e9, scale)["complex"]
    chosen = abs(math.log(trim_table.fref_over_bw(tt, 1, 3.2e9, scale)["fref_over_bw"] / 10))
    nearer = [other for other in range(256)
              if abs(math.log(trim_table.fref_over_bw(tt, 1, 3.2e9, other)["fref_over_bw"] / 10)) < chosen]
    assert nearer and all(trim_table.fref_over_bw(tt, 1, 3.2e9, other)["complex"] for other in nearer)


def test_failing_rows_fail_the_table(tmp_path, capsys):
    assert trim_table.main(arguments() + ["--json", str(tmp_path / "pass.json")]) == 0
    passed = json.loads((tmp_path / "pass.json").read_text())
    assert passed["passed"] and passed["checks"] and all(not check["failures"] for check in passed["checks"])
    capsys.readouterr()

    assert trim_table.main(arguments(step="step_lagged.json") + ["--json", str(tmp_path / "fail.json")]) == 1
    printed = capsys.readouterr().out
    assert "FAIL tt band 1 high (range edge) at 3.200 GHz: held gain 0.1530 above 0.8 of the ringing gain" in printed
    failed = json.loads((tmp_path / "fail.json").read_text())
    assert not failed["passed"]
    assert [(check["band"], check["fref_ghz"]) for check in failed["checks"] if check["failures"]] == [(1, 3.2)]


def test_rules_of_the_logic():
    assert trim_table.rc_count(60e-9, 312.5e-12) == 48
    assert trim_table.rc_count(60.1e-9, 312.5e-12) == 49
    assert trim_table.trim_of(48, 40) == 7
    assert trim_table.trim_of(48, 0) == 0
    assert trim_table.trim_of(100, 255) == 31
    assert trim_table.trim_of(24, 64) == 4
    assert trim_table.wanted_trim(48, 0) == -8 and trim_table.wanted_trim(100, 255) == 191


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


@pytest.mark.parametrize("kind,name,message", [
    ("line", "line_five_bands.json", "6 bands"), ("line", "line_rising.json", "does not fall"),
    ("pump", "pump_truncated.json", "pump"), ("line", "missing.json", "No such file"),
    ("step", "missing.json", "No such file"), ("step", "step_garbled.json", "gain is not a number"),
    ("step", "step_truncated.json", "step"), ("step", "step_unlocked.json", "band 1 is not locked"),
    ("step", "rc.json", "step has no points")])
def test_bad_inputs_fail(kind, name, message):
    with pytest.raises(SystemExit) as failure:
        trim_table.main(arguments(**{kind: name}))
    assert "trim_table.py" in str(failure.value.code) and message in str(failure.value.code)


def test_lock_of_a_step_point_within_the_window():
    near = load("step.json")
    near["points"][0]["vd"] = -0.085
    assert corner(step=near).step.points[0]["vd"] == -0.085
    far = load("step.json")
    far["points"][0]["vd"] = -0.075
    with pytest.raises(trim_table.TableError, match="not locked"):
        corner(step=far)


@pytest.mark.parametrize("left_out", ["line", "pump", "rc", "step", "window"])
def test_missing_corner_input_fails(left_out):
    given = [item for item in arguments() if not item.startswith(f"--{left_out}=") and item != "--window"
             and item != "tt=4.45"]
    if left_out != "window":
        given += ["--window", "tt=4.45"]
    with pytest.raises(SystemExit) as failure:
        trim_table.main(given)
    assert "every corner needs" in str(failure.value.code)


def test_inputs_folder(tmp_path, capsys):
    with pytest.raises(SystemExit) as failure:
        trim_table.main(["--inputs", str(tmp_path)])
    assert f"no inputs for tt: {tmp_path / 'tt'} does not exist" in str(failure.value.code)

    folder = tmp_path / "tt"
    folder.mkdir()
    for name in ("line.json", "pump.json", "rc.json", "step.json"):
        (folder / name).write_text((CASES / name).read_text())
    (folder / "window.txt").write_text("4.45\n")
    assert trim_table.main(["--inputs", str(tmp_path), "--corners", "tt"]) == 0
    assert trim_table.main(arguments()) == 0
    both = capsys.readouterr().out.split("TRIM_BAND_RESET = ")
    assert both[1].splitlines()[0] == both[2].splitlines()[0]

    (folder / "window.txt").write_text("4.45 ps\n")
    with pytest.raises(SystemExit) as failure:
        trim_table.main(["--inputs", str(tmp_path), "--corners", "tt"])
    assert "holds no number of ps" in str(failure.value.code)
    (folder / "window.txt").unlink()
    with pytest.raises(SystemExit):
        trim_table.main(["--inputs", str(tmp_path), "--corners", "tt"])


def test_garbled_numbers_fail():
    data = load("pump.json")
    data["c_farad"] = "100f"
    with pytest.raises(trim_table.TableError):
        trim_table.Pump(data)
    data = load("line.json")
    data["ibias_ua"][2] = float("nan")
    with pytest.raises(trim_table.TableError):
        trim_table.Line(data)
    for key, value in (("band", 6), ("band", 1.0), ("trim", 32), ("lag", 3.5), ("gain", -0.1), ("fref", True)):
        step = load("step.json")
        step["points"][0][key] = value
        with pytest.raises(trim_table.TableError):
            corner(step=step)


@pytest.mark.parametrize("side", ["slow", "fast"])
def test_saturated_rail_held_flat_and_a_rising_one_fails(side):
    data = load("line.json")
    end = data["bands"][0]["delay_ps"][0 if side == "slow" else -1]
    sign = -1 if side == "slow" else 1
    data["bands"][0]["rail_delay_ps"][side] = end * (1 + sign * 0.0001)
    line = trim_table.Line(data)
    rail = line.rail_slow if side == "slow" else line.rail_fast
    assert line.delay_at(0, rail) == pytest.approx(end * 1e-12, rel=1e-5)
    assert line.delay_gain_at(0, rail) == pytest.approx(0, abs=1e-3 * line.delay_gain_at(0, 0.0))
    data["bands"][0]["rail_delay_ps"][side] = end * (1 + sign * 0.01)
    with pytest.raises(trim_table.TableError, match="does not fall"):
        trim_table.Line(data)


def test_committed_reset_values():
    folder = ROOT / "tools" / "trim_inputs"
    missing = [name for name in trim_table.CORNERS if not (folder / name).is_dir()]
    if missing:
        pytest.fail(f"no committed trim inputs for {', '.join(missing)} in {folder}, so TRIM_BAND_RESET of "
                    "rtl/strobe_ctrl_pkg.sv cannot be checked against the table")
    try:
        values, _, rows, _ = trim_table.table(trim_table.load(folder))
    except trim_table.TableError as error:
        pytest.fail(f"the trim table of {folder} fails: {error}")
    failing = [f"{row['corner']} band {row['band']} {row['end']}: {'; '.join(row['failures'])}"
               for row in rows if row["failures"]]
    assert not failing, "the table's checks fail: " + ", ".join(failing)

    committed = selector_walk.band_scales()
    assert committed == values, (f"TRIM_BAND_RESET is {trim_table.packed(committed)} in the logic, the table of "
                                 f"{folder} gives {trim_table.packed(values)}")
