import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT))

import rc  # noqa: E402
from measure import MeasureError, read_waves  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rc"


def test_selftest_passes():
    run = subprocess.run([sys.executable, "benches/block/rc.py", "selftest"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_trips_of_a_made_up_run():
    waves = read_waves(CASES / "rc_good.out", rc.COLUMNS, single_scale=True)
    first, second, residual = rc.trips(waves.time, waves["start"], waves["done"], waves["ct"], 0.7)
    assert first == pytest.approx(60e-9, abs=0.06e-9)
    assert second == pytest.approx(60e-9, abs=0.06e-9)
    assert residual == pytest.approx(0.0007)


def test_done_and_start_swapped_fail():
    waves = read_waves(CASES / "rc_good.out", rc.COLUMNS, single_scale=True)
    with pytest.raises(MeasureError):
        rc.trips(waves.time, waves["done"], waves["start"], waves["ct"], 0.7)


def test_garbled_run_fails():
    with pytest.raises(MeasureError):
        read_waves(CASES / "rc_garbled.out", rc.COLUMNS, single_scale=True)


def test_spread_in_both_orders():
    assert rc.spread([1.04, 1.02, 1.05]) == rc.spread([1.05, 1.04, 1.02]) == pytest.approx(1.05 / 1.02)
