import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT / "tests"))

import pump  # noqa: E402
from ngspice_stand_in import ngspice_on_path  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pump"


def test_selftest_passes():
    run = subprocess.run([sys.executable, "benches/block/pump.py", "selftest"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_law_rows_of_a_run():
    rows = pump.law_rows((CASES / "law_good.log").read_text(), 2)
    assert rows[0]["icp"] == pytest.approx(2.39270e-5, rel=1e-4)
    assert rows[0]["law"] == pytest.approx(2.3927e-5 / (9.00353e-5 * 16 / 64), rel=1e-4)
    assert rows[1]["law"] == pytest.approx(2.7396e-6 / (9.00353e-5 * 0.230 * 8 / 64), rel=1e-4)
    assert rows[1]["c_farad"] == 8e-14


def test_law_with_a_failed_point_fails():
    with pytest.raises(pump.BenchError):
        pump.law_rows((CASES / "law_nan.log").read_text(), 2)


def test_steering_gain_catches_a_factor_of_two():
    ideal = 8 * 20e-6 / (312.5e-12 * 1e-13)
    assert pump.steer_gain(ideal, 20e-6, 1e-13) == pytest.approx(1.0)
    assert pump.steer_gain(ideal, 40e-6, 1e-13) == pytest.approx(0.5)
    assert pump.steer_gain(ideal, 20e-6, 1e-13, period=625e-12) == pytest.approx(2.0)


def test_zero_and_sense():
    slope, zero = pump.zero_crossing([-4, 4], [-0.02, 0.03])
    assert zero == pytest.approx(-0.8) and slope > 0
    slope, _ = pump.zero_crossing([4, -4], [0.03, -0.02])
    assert slope == pytest.approx(0.00625)
    with pytest.raises(pump.BenchError):
        pump.rising(pump.zero_crossing([-4, 4], [0.03, -0.02])[0])


def test_held_range_both_orders():
    presets = [-0.45, -0.35, 0.35, 0.45]
    aparts = [6.0, 2.0, -3.0, -7.0]
    assert pump.held_range(presets, aparts) == pytest.approx([-0.425, 0.40])
    assert pump.held_range(presets[::-1], aparts[::-1]) == pytest.approx([-0.425, 0.40])
    with pytest.raises(pump.BenchError):
        pump.held_range(presets, [6.0, 5.5, -3.0, -7.0])


def test_retention_fit_known_answer():
    errors = [-0.2e-12 + 9e-12 * 0.78 ** k for k in range(28)]
    fit = pump.fit_retention(errors)
    assert fit["retention"] == pytest.approx(0.78, abs=5e-4)
    assert fit["fref_over_bw"] == pytest.approx(2 * math.pi / -math.log(0.78), rel=2e-3)
    slower = pump.fit_retention([9e-12 * 0.89 ** k for k in range(28)])
    assert slower["fref_over_bw"] > 2 * fit["fref_over_bw"]


def test_force_figures_of_a_made_up_run():
    step = 1e-12
    time = [n * step for n in range(int(6.8e-9 / step) + 1)]
    vd = [0.0 if t < 0.8e-9 else min(0.55, 0.6 * (t - 0.8e-9) / 1e-9) if t < 3.3e-9 else
          max(-0.6, 0.55 - 0.5 * (t - 3.3e-9) / 1e-9) for t in time]
    found = pump.force_figures(time, vd, {"settle": 0.3, "hold": 0.5, "up": 2.5, "down": 3.5})
    assert found["fast_v_per_ns"] == pytest.approx(0.6, rel=1e-6)
    assert found["slow_v_per_ns"] == pytest.approx(-0.5, rel=1e-6)
    assert (found["rail_slow"], found["rail_fast"]) == pytest.approx((-0.6, 0.55))


# end markers

HOLD_LOG = "result vd_v 0.3512\nresult apart_v 0.0011\nresult drift_v_per_ns 0.002\nresult end_ns 1.2\n"


def hold_run(tmp_path, monkeypatch, stdout):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    ngspice_on_path(tmp_path / "bin", stdout, monkeypatch)
    bench = pump.Bench("tt", tmp_path / "run", 1)
    return bench.run("pump_hold", {"vd0": 0.35}, ["vd_v", "end_ns"])


def test_a_run_that_printed_its_marker_passes(tmp_path, monkeypatch):
    values = hold_run(tmp_path, monkeypatch, HOLD_LOG + "hold bench done\n")
    assert values == {"vd_v": pytest.approx(0.3512), "end_ns": pytest.approx(1.2)}


def test_a_run_without_its_marker_fails(tmp_path, monkeypatch):
    with pytest.raises(pump.BenchError, match="no 'hold bench done'"):
        hold_run(tmp_path, monkeypatch, HOLD_LOG)
    with pytest.raises(pump.BenchError, match="no 'hold bench done'"):
        hold_run(tmp_path, monkeypatch, HOLD_LOG + "pump bench done\n")


@pytest.mark.parametrize("name", sorted(pump.ENDS))
def test_every_pump_deck_ends_with_the_marker_its_bench_requires(name):
    deck = (ROOT / "benches" / "block" / f"{name}.sp").read_text()
    control = deck.split("\n.control\n", 1)[1].split("\n.endc\n", 1)[0]
    assert control.splitlines()[-1] == f'echo "{pump.ENDS[name]}"'
