import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import ModelError  # noqa: E402
from measure import lag  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model" / "nominal.json"


def nominal_data():
    return json.loads(NOMINAL.read_text())


def nominal_parameters():
    data = nominal_data()
    return model.fit(model.check_line(data["line"]), model.check_pump(data["pump"]), model.check_rc(data["rc"]),
                     model.check_window(data["window"]))


# curve fit

def test_straight_line_is_kept():
    x, y = [-0.3, -0.1, 0.0, 0.2, 0.35], [10 - 4 * value for value in [-0.3, -0.1, 0.0, 0.2, 0.35]]
    slopes = model.monotone_slopes(x, y)
    assert slopes == pytest.approx([-4.0] * 5)
    for point in (-0.5, -0.2, 0.05, 0.3, 0.5):
        assert model.hermite(x, y, slopes, point) == pytest.approx(10 - 4 * point)


def test_curve_follows_a_falling_delay():
    # a delay that falls as 1/I with I linear in the control, seven knots as the line bench gives them
    def delay(vd):
        return 20 + 9000 / (90 + 100 * vd)

    x = [-0.35, -0.25, -0.15, 0.0, 0.15, 0.25, 0.35]
    y = [delay(value) for value in x]
    slopes = model.monotone_slopes(x, y)
    assert all(slope < 0 for slope in slopes)
    for point in (-0.3, -0.2, -0.07, 0.07, 0.2, 0.3):
        assert model.hermite(x, y, slopes, point) == pytest.approx(delay(point), rel=0.01)
    middle = -0.2
    exact = -9000 * 100 / (90 + 100 * middle) ** 2
    numeric = (model.hermite(x, y, slopes, middle + 1e-4) - model.hermite(x, y, slopes, middle - 1e-4)) / 2e-4
    assert numeric == pytest.approx(exact, rel=0.05)


def test_curve_stays_monotone_between_knots():
    x, y = [0.0, 1.0, 2.0, 3.0], [100.0, 99.0, 40.0, 39.5]
    slopes = model.monotone_slopes(x, y)
    values = [model.hermite(x, y, slopes, step / 100) for step in range(301)]
    assert all(later <= earlier for earlier, later in zip(values, values[1:]))


def test_non_monotone_table_fails():
    with pytest.raises(ModelError):
        model.curve([0.0, 0.1, 0.2], [100.0, 90.0, 95.0], "delay")
    with pytest.raises(ModelError):
        model.curve([0.0, 0.1, 0.2], [100.0, 100.0, 100.0], "delay")


def test_saturated_end_is_flat():
    table = model.curve([-0.5, -0.35, 0.0, 0.35], [161.0, 161.1, 98.0, 73.5], "delay")
    assert table["y"] == [161.0, 161.0, 98.0, 73.5] and table["slope"][0] == 0.0
    rising = model.curve([-0.5, -0.35, 0.0, 0.35], [48.0, 48.4, 81.2, 81.1], "ibias")
    assert rising["y"] == [48.0, 48.4, 81.2, 81.2]


def test_rails_join_the_levels_in_order():
    line = model.check_line(nominal_data()["line"])
    controls, delays = model.line_knots(line, 2)
    assert controls == sorted(controls) and controls[0] == -0.40 and controls[-1] == 0.40
    assert delays[0] == 340.1 and delays[-1] == 137.0


def test_moved_line_takes_the_end_ratio():
    line = model.check_line(nominal_data()["line"])
    end = {"temp": 125.0, "vdd": 0.665, "vd": [0.0], "rails": dict(line["rails"]), "ibias_ua": [0.9 * 90.3],
           "bands": {band: {"delay_ps": [1.1 * entry["delay_ps"][3]],
                            "rail_delay_ps": {side: (1.05 if side == "slow" else 1.15) * entry["rail_delay_ps"][side]
                                              for side in ("slow", "fast")}}
                     for band, entry in line["bands"].items()}}
    moved = model.moved_line(line, end)
    assert moved["temp"] == 125.0 and moved["ibias_ua"] == pytest.approx([0.9 * value for value in line["ibias_ua"]])
    for band in range(6):
        delays, original = moved["bands"][band]["delay_ps"], line["bands"][band]["delay_ps"]
        assert delays[3] == pytest.approx(1.1 * original[3])
        assert delays[0] == pytest.approx(original[0] * (1.1 - 0.05 * 0.35 / 0.40))
        assert delays[6] == pytest.approx(original[6] * (1.1 + 0.05 * 0.35 / 0.40))
        slow = line["bands"][band]["rail_delay_ps"]["slow"]
        assert moved["bands"][band]["rail_delay_ps"]["slow"] == pytest.approx(1.05 * slow)


def test_moved_line_between_measured_bands():
    line = model.check_line(nominal_data()["line"])
    end = {"temp": -40.0, "vdd": 0.735, "vd": [0.0], "rails": dict(line["rails"]), "ibias_ua": [90.3],
           "bands": [{"band": band, "delay_ps": [factor * line["bands"][band]["delay_ps"][3]],
                      "rail_delay_ps": {side: factor * line["bands"][band]["rail_delay_ps"][side]
                                        for side in ("slow", "fast")}}
                     for band, factor in ((0, 1.0), (5, 0.9))]}
    moved = model.moved_line(line, model.check_line(end, complete=False))
    for band in range(6):
        assert moved["bands"][band]["delay_ps"] == pytest.approx(
            [(1.0 - 0.02 * band) * value for value in line["bands"][band]["delay_ps"]])
    with pytest.raises(ModelError):
        model.check_line(end)
    end["bands"].pop()
    with pytest.raises(ModelError):
        model.check_line(end, complete=False)


def test_moved_line_with_a_whole_table_is_that_table():
    line = model.check_line(nominal_data()["line"])
    end = json.loads(json.dumps(nominal_data()["line"]))
    for entry in end["bands"]:
        entry["delay_ps"] = [value * (1.2 - 0.3 * index / 6) for index, value in enumerate(entry["delay_ps"])]
        rails = entry["rail_delay_ps"]
        entry["rail_delay_ps"] = {"slow": 1.2 * rails["slow"], "fast": 0.9 * rails["fast"]}
    end = model.check_line(end)
    moved = model.moved_line(line, end)
    for band in range(6):
        assert moved["bands"][band]["delay_ps"] == pytest.approx(end["bands"][band]["delay_ps"])
        assert moved["bands"][band]["rail_delay_ps"] == pytest.approx(end["bands"][band]["rail_delay_ps"])


def test_moved_line_holds_a_reversed_end_flat():
    line = model.check_line(nominal_data()["line"])
    end = json.loads(json.dumps(nominal_data()["line"]))
    for entry in end["bands"]:
        entry["rail_delay_ps"]["slow"] = 0.85 * entry["rail_delay_ps"]["slow"]
    moved = model.moved_line(line, model.check_line(end))
    for band in range(6):
        entry = moved["bands"][band]
        assert entry["delay_ps"][0] == entry["rail_delay_ps"]["slow"]
        assert entry["delay_ps"][1:] == pytest.approx(line["bands"][band]["delay_ps"][1:])


# retention

@pytest.mark.parametrize("r", [0.25, 0.5, 0.83, 0.95])
def test_retention_of_a_known_decay(r):
    for first in (2.0, -0.7):
        assert model.retention([first * r ** n for n in range(40)])["retention"] == pytest.approx(r, abs=1e-9)


def test_retention_and_bandwidth_of_fref_over_35():
    r = math.exp(-2 * math.pi / 35)
    assert model.fref_over_bw(model.retention([r ** n for n in range(60)])["retention"]) == pytest.approx(35, rel=1e-9)
    assert model.fref_over_bw(r * r) == pytest.approx(17.5, rel=1e-9)


def test_growth_is_no_retention():
    with pytest.raises(ModelError):
        model.retention([1.1 ** n for n in range(20)])
    with pytest.raises(ModelError):
        model.retention([(-0.5) ** n for n in range(20)])
    with pytest.raises(ModelError):
        model.retention([0.0] * 10)


# band shares

def test_shares_of_known_bands():
    edges = [(1.6e9, 2.05e9, 3), (2.05e9, 2.71e9, 2), (2.71e9, 3.21e9, 1)]

    def keep(binary, parameters, fref):
        return next(band for low, high, band in edges if low <= fref < high)

    ranges = model.shares(None, None, keep=keep, points=9, resolution=1e6)
    assert sorted(ranges) == [1, 2, 3]
    assert ranges[3][0][0] == 1.6e9 and ranges[1][0][1] == 3.2e9
    assert ranges[3][0][1] == pytest.approx(2.05e9, abs=1e6) and ranges[2][0][0] == pytest.approx(2.05e9, abs=1e6)
    assert ranges[2][0][1] == pytest.approx(2.71e9, abs=1e6) and ranges[1][0][0] == pytest.approx(2.71e9, abs=1e6)
    assert ranges[2][0][1] < ranges[1][0][0]


def test_share_gap_is_listed():
    def keep(binary, parameters, fref):
        return None if fref < 2e9 else 4

    ranges = model.shares(None, None, keep=keep, points=5, resolution=1e6)
    assert ranges[None][0][1] == pytest.approx(2e9, abs=1e6) and ranges[4][0][1] == 3.2e9


# characterisation files

def test_nominal_files_check():
    data = nominal_data()
    assert model.check_pump(data["pump"])["sign"] == 1.0
    assert len(nominal_parameters()["line.5.x"]) == 9


@pytest.mark.parametrize("section, key", [("line", "ibias_ua"), ("line", "rails"), ("pump", "c_farad"),
                                          ("pump", "vd_range"), ("rc", "t_rc_ns"), ("window", "late_ps")])
def test_missing_field_fails(section, key):
    data = nominal_data()[section]
    del data[key]
    check = {"line": model.check_line, "pump": model.check_pump, "rc": model.check_rc, "window": model.check_window}
    with pytest.raises(ModelError):
        check[section](data)


def test_garbled_values_fail():
    data = nominal_data()
    line = json.loads(json.dumps(data["line"]))
    line["bands"][3]["delay_ps"][2] = "nan"
    with pytest.raises(ModelError):
        model.check_line(line)
    line = json.loads(json.dumps(data["line"]))
    line["bands"].pop()
    with pytest.raises(ModelError):
        model.check_line(line)
    pump = json.loads(json.dumps(data["pump"]))
    pump["icp_over_ibias"][1] = pump["icp_over_ibias"][1][:3]
    with pytest.raises(ModelError):
        model.check_pump(pump)
    pump = json.loads(json.dumps(data["pump"]))
    pump["sign"] = 0
    with pytest.raises(ModelError):
        model.check_pump(pump)
    window = {"early_ps": 4.0, "late_ps": -4.0}
    with pytest.raises(ModelError):
        model.check_window(window)


def test_missing_or_garbled_json_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_json(tmp_path / "absent.json", "line")
    (tmp_path / "bad.json").write_text('{"vd": [0.1, 0.2')
    with pytest.raises(ModelError):
        model.read_json(tmp_path / "bad.json", "line")
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(ModelError):
        model.read_json(tmp_path / "list.json", "line")


# model runs

def test_garbled_model_output_fails(tmp_path):
    with pytest.raises(ModelError):
        model.Run("r 1 0.1 100.0\nfinish 1 4\n", tmp_path)
    with pytest.raises(ModelError):
        model.Run("release 4 16\n", tmp_path)
    with pytest.raises(ModelError):
        model.Run("[5] %Fatal: parameters.sv:30: parameter pump.sign missing\nfinish 1 4\n", tmp_path)
    run = model.Run("l 1 4 1 0 0 0 2 16 1 1 0 0 0 0 0 0 0 0.0 -0.1 12.0\n"
                    "[9] %Error: retime.sv:25: Assertion failed in bench.dut.flops: odd select\nfinish 2 8\n", tmp_path)
    assert run.assertions == [(2, "[9] %Error: retime.sv:25: Assertion failed in bench.dut.flops: odd select")]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not on PATH")
    return model.build(tmp_path_factory.mktemp("model"))


def by_period(parameters, name, fref):
    periods, values = parameters[f"pump.{name}_period_ps"], parameters[f"pump.{name}"]
    period = 1e12 / fref
    if period <= periods[0]:
        return values[0]
    if period >= periods[-1]:
        return values[-1]
    i = max(index for index in range(len(periods) - 1) if periods[index] <= period)
    return values[i] + (period - periods[i]) / (periods[i + 1] - periods[i]) * (values[i + 1] - values[i])


def steering(parameters, fref):
    return by_period({"pump.steer_period_ps": parameters["pump.steer_period_ps"],
                      "pump.steer": parameters["pump.steer_gain"]}, "steer", fref)


def lag_cycles(parameters, fref):
    return by_period({"pump.lag_period_ps": parameters["pump.lag_period_ps"],
                      "pump.lag": parameters["pump.lag_cycles"]}, "lag", fref)


def loop_gain(parameters, band, trim, vd, fref):
    """4 g Icp K_DL / C at vd, worked from the parameters as the plan writes it."""
    x, y, slopes = (parameters[f"line.{band}.{key}"] for key in ("x", "y", "slope"))
    k_dl = -(model.hermite(x, y, slopes, vd + 1e-6) - model.hermite(x, y, slopes, vd - 1e-6)) / 2e-6 * 1e-12
    ibias = model.hermite(parameters["bias.x"], parameters["bias.y"], parameters["bias.slope"], vd) * 1e-6
    trims, ratios = parameters["pump.trims"], parameters[f"pump.ratio.{band}"]
    i = max(index for index in range(len(trims) - 1) if trims[index] <= trim)
    ratio = ratios[i] + (trim - trims[i]) / (trims[i + 1] - trims[i]) * (ratios[i + 1] - ratios[i])
    return 4 * steering(parameters, fref) * ibias * ratio * k_dl / parameters["pump.c_farad"][0]


@pytest.mark.parametrize("fref", [1.6e9, 3.2e9])
def test_model_retention_matches_the_loop_equation(binary, fref):
    parameters = nominal_parameters()
    result = model.step_response(binary, parameters, fref)
    gain = loop_gain(parameters, result["band"], result["trim"], result["vd_lock"], fref)
    expected, _ = lag.retention(gain, lag_cycles(parameters, fref))
    assert result["retention"] == pytest.approx(expected, rel=0.01)
    doubled = dict(parameters, **{"pump.c_farad": [parameters["pump.c_farad"][0] / 2]})
    faster = model.step_response(binary, doubled, fref)
    expected, _ = lag.retention(2 * gain, lag_cycles(parameters, fref))
    assert faster["retention"] == pytest.approx(expected, rel=0.01)


def test_lag_scale_moves_the_model_root(binary):
    parameters = nominal_parameters()
    result = model.step_response(binary, parameters, 3.2e9)
    longer = model.step_response(binary, {**parameters, "pump.lag_scale": [1.1]}, 3.2e9)
    gain = loop_gain(parameters, result["band"], result["trim"], result["vd_lock"], 3.2e9)
    expected, _ = lag.retention(gain, 1.1 * lag_cycles(parameters, 3.2e9))
    assert longer["retention"] == pytest.approx(expected, rel=0.01)
    assert longer["retention"] < result["retention"]


def test_unlagged_and_lagged_parameters():
    parameters = nominal_parameters()
    points = [{"fref": 1.6e9, "steer": 0.9, "lag": 0.4}, {"fref": 3.2e9, "steer": 1.2, "lag": 0.8}]
    moved = model.lagged(parameters, points)
    assert moved["pump.lag_period_ps"] == pytest.approx([312.5, 625.0])
    assert moved["pump.lag_cycles"] == [0.8, 0.4] and moved["pump.steer_gain"] == [1.2, 0.9]
    assert model.lagged(parameters, points[::-1]) == moved
    with pytest.raises(ModelError):
        model.lagged(parameters, [])
    pump = model.check_pump(model.read_json(NOMINAL, "nominal")["pump"])
    assert model.unlagged(pump)["lag"] == [(pump["steer"][0][0], 0.0)]
    with pytest.raises(ModelError, match="lag table"):
        model.fit({**model.check_line(model.read_json(NOMINAL, "nominal")["line"])}, {**pump, "lag": None},
                  {"t_rc_ns": 60.0}, {"early_ps": -4.0, "late_ps": 4.0})


def test_settle_starts_at_the_preset_error(binary):
    parameters = nominal_parameters()
    fref, band, vd = 3.2e9, 1, -0.25
    errors, lock = model.settle(binary, parameters, fref, band, 20, vd, 64)
    x, y, slopes = (parameters[f"line.{band}.{key}"] for key in ("x", "y", "slope"))
    start = (model.hermite(x, y, slopes, vd) * fref * 1e-12 - 0.5) * 360
    assert len(errors) == 64 and errors[0] == pytest.approx(start, abs=0.05)
    assert start > 30 and abs(errors[-1]) < 0.5
    assert errors[1] < errors[0]
    assert lock is not None and 8 <= lock < 64


def test_search_keeps_the_band_of_the_rule(binary):
    result = model.search(binary, nominal_parameters(), 3.2e9)
    assert result["band"] == 1 and result["lock_cycles"] <= 1024
    assert -0.35 < result["vd_lock"] < 0.35


def test_steer_table_is_checked():
    assert model.steer_table([[3.125e-10, 1.3], [6.25e-10, 1.05]]) == [(3.125e-10, 1.3), (6.25e-10, 1.05)]
    for bad in ([], [[6.25e-10, 1.05], [3.125e-10, 1.3]], [[3.125e-10, 1.3], [3.125e-10, 1.1]], [[3.125e-10]],
                [[3.125e-10, "full"]], "1.3"):
        with pytest.raises(ModelError):
            model.steer_table(bad)


# a fit for one reference: every band that the search reaches at the ends of the tuning range, one band whole

def split_line(line, keep_levels, bands):
    """The nominal line's raw table cut to some levels and bands, as line.py would print it."""
    indices = [line["vd"].index(level) for level in keep_levels]
    return {"vdd": line["vdd"], "temp": line["temp"], "vd": list(keep_levels), "rails": line["rails"],
            "ibias_ua": [line["ibias_ua"][index] for index in indices],
            "bands": [{"band": entry["band"], "delay_ps": [entry["delay_ps"][index] for index in indices],
                       "rail_delay_ps": entry["rail_delay_ps"]} for entry in line["bands"] if entry["band"] in bands]}


def test_merged_line_gives_the_kept_band_every_level():
    line = nominal_data()["line"]
    ends = model.check_line(split_line(line, [-0.35, 0.35], range(6)))
    inner = model.check_line(split_line(line, [-0.25, -0.15, 0.0, 0.15, 0.25], [2]), wanted=[2])
    merged = model.merged_line(ends, inner, 2)
    whole = model.check_line(line)
    assert model.line_knots(merged, 2) == model.line_knots(whole, 2)
    assert merged["vd"] == whole["vd"] and merged["ibias_ua"] == whole["ibias_ua"]
    rails = line["rails"]["slow"], line["rails"]["fast"]
    assert model.line_knots(merged, 1)[0] == [rails[0], -0.35, 0.35, rails[1]]
    with pytest.raises(ModelError, match="lacks band 3"):
        model.merged_line(ends, inner, 3)
    with pytest.raises(ModelError, match="lacks band 2"):
        model.merged_line(model.check_line(split_line(line, [-0.35, 0.35], [0, 1]), wanted=[0, 1]), inner, 2)
    with pytest.raises(ModelError, match="expected \\[2\\]"):
        model.check_line(split_line(line, [0.0], [1, 2]), wanted=[2])


def test_searched_bands_stop_after_the_band_past_the_first_late_one(monkeypatch, tmp_path):
    line = nominal_data()["line"]
    asked = []

    def bench(script, arguments, folder, header, netlist):
        assert script == "line.py" and arguments[0] == "--levels=-0.35,0.35" and arguments[1] == "--bands"
        bands = [int(band) for band in arguments[2].split(",")]
        asked.append(bands)
        return split_line(line, [-0.35, 0.35], bands)

    monkeypatch.setattr(model, "block_bench", bench)
    # 3.2 GHz: band 0's slow rail (191 ps) is late of 156 ps, so bands 0 and 1 are enough
    found = model.searched_bands(tmp_path, "header", "cells", 3.2e9, [-0.35, 0.35])
    assert asked == [[0, 1]] and sorted(found["bands"]) == [0, 1]
    # 1.6 GHz: band 2's slow rail (340 ps) is the first late of 312 ps, so band 3 is needed too
    asked.clear()
    found = model.searched_bands(tmp_path, "header", "cells", 1.6e9, [-0.35, 0.35])
    assert asked == [[0, 1], [2, 3]] and sorted(found["bands"]) == [0, 1, 2, 3]
    # 1.2 GHz: no band's slow rail is late by the margin before band 3, so every band runs
    asked.clear()
    found = model.searched_bands(tmp_path, "header", "cells", 1.2e9, [-0.35, 0.35])
    assert asked == [[0, 1], [2, 3], [4, 5]] and sorted(found["bands"]) == list(range(6))


def test_model_without_the_slow_bands_searches_alike_and_refuses_a_missing_band(binary):
    data = nominal_data()
    line = data["line"]
    fast = model.merged_line(model.check_line(split_line(line, [-0.35, 0.35], [0, 1, 2]), wanted=[0, 1, 2]),
                             model.check_line(split_line(line, [-0.25, -0.15, 0.0, 0.15, 0.25], [1]), wanted=[1]), 1)
    parameters = model.fit(fast, model.check_pump(data["pump"]), model.check_rc(data["rc"]),
                           model.check_window(data["window"]))
    assert "line.3.x" not in parameters and "line.2.x" in parameters
    result = model.search(binary, parameters, 3.2e9)
    assert result["band"] == model.search(binary, nominal_parameters(), 3.2e9)["band"] == 1
    with pytest.raises(ModelError, match="band 3 has no line table"):
        model.search(binary, parameters, 1.6e9)


def test_kept_band_takes_its_levels_and_a_moving_search_fails(monkeypatch, tmp_path):
    data = nominal_data()
    runs = []

    line = data["line"]

    def at(values, levels):
        # the nominal table, straight between its levels
        return [float(np.interp(level, line["vd"], values)) for level in levels]

    def bench(script, arguments, folder, header, netlist):
        runs.append((script, arguments))
        if script != "line.py":
            return data["pump" if script == "pump.py" else "rc"]
        levels = [float(level) for level in arguments[0].split("=")[1].split(",")]
        bands = [int(band) for band in arguments[2].split(",")]
        return {"vdd": line["vdd"], "temp": line["temp"], "vd": levels, "rails": line["rails"],
                "ibias_ua": at(line["ibias_ua"], levels),
                "bands": [{"band": entry["band"], "delay_ps": at(entry["delay_ps"], levels),
                           "rail_delay_ps": entry["rail_delay_ps"]} for entry in line["bands"] if entry["band"] in bands]}

    monkeypatch.setattr(model, "block_bench", bench)
    monkeypatch.setattr(model, "window_bench", lambda folder, header, netlist, step: data["window"])
    monkeypatch.setattr(model, "line_levels", lambda: line["vd"])
    choices = iter([1, 2, 2])
    parameters, band = model.characterise_kept(tmp_path, "header", "cells", 1.6e9, lambda fitted: next(choices), 1)
    assert band == 2
    # the kept band at every division of the tuning range, a band before it at the ends alone
    levels = [-0.35 + 0.7 * step / model.KEPT_DIVISIONS for step in range(model.KEPT_DIVISIONS + 1)]
    rails = [line["rails"]["slow"], line["rails"]["fast"]]
    assert parameters["line.2.x"] == pytest.approx([rails[0], *levels, rails[1]], abs=1e-6)
    assert parameters["line.2.y"][1:-1] == pytest.approx(at(line["bands"][2]["delay_ps"], levels))
    assert parameters["bias.x"] == pytest.approx(levels, abs=1e-6)
    assert len(parameters["line.1.x"]) == 4 and len(parameters["line.0.x"]) == 4 and "line.4.x" not in parameters
    assert [arguments[2] for script, arguments in runs if script == "line.py"] == ["0,1", "2,3", "1", "2"]

    alternating = iter([1, 2, 1, 2])
    with pytest.raises(ModelError, match="moves between bands"):
        model.characterise_kept(tmp_path, "header", "cells", 1.6e9, lambda fitted: next(alternating), 1)
