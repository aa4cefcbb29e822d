import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import selector_lock as lock  # noqa: E402

FREF = 3.2e9
PERIOD = 1 / FREF
PS = 1e-12


def write_run(folder, cycles, end_error, offset=0.0, points=400, stop=None):
    """A loop.out of the line's taps: tap k follows the reference k/8 of half a period plus the end tap's error at
    that time, and tap8's differential level is raised by offset, which moves its rising crossing early and its
    falling crossing late by the same time."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(int((stop or cycles) * points) + 1) * PERIOD / points
    columns = [time]
    for tap in range(9):
        delay = tap / 8 * (PERIOD / 2 + end_error(time))
        level = np.sin(2 * math.pi * (time - delay) / PERIOD) + (offset if tap == 8 else 0.0)
        columns += [0.35 + 0.1 * level, 0.35 - 0.1 * level]
    columns += [np.full_like(time, 0.5), np.full_like(time, 0.2)]
    np.savetxt(folder / "loop.out", np.column_stack(columns), fmt="%.9e")
    return folder


def test_settled_reads_a_known_end_tap_error(tmp_path):
    folder = write_run(tmp_path / "steady", 16, lambda time: np.full_like(time, 1.5 * PS))
    errors, found = lock.settled(folder, FREF, 16)
    assert len(errors) >= 14
    assert errors[-1] == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert found["error_s"] == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert found["rise_s"] == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert found["split_s"] == pytest.approx(0.0, abs=0.02 * PS)
    assert (folder / "taps.txt").read_text().startswith("# time tap0p tap0n")


def test_settled_keeps_the_rising_and_falling_edges_apart(tmp_path):
    # an offset of 0.05 of the swing moves tap8's crossings by asin(0.05) / 2 pi of a period, 2.49 ps
    shift = math.asin(0.05) / (2 * math.pi) * PERIOD
    folder = write_run(tmp_path / "offset", 16, lambda time: np.full_like(time, 1.5 * PS), offset=0.05)
    _, found = lock.settled(folder, FREF, 16)
    assert found["rise_s"] == pytest.approx(1.5 * PS - shift, abs=0.02 * PS)
    assert found["fall_s"] == pytest.approx(1.5 * PS + shift, abs=0.02 * PS)
    assert found["split_s"] == pytest.approx(-2 * shift, abs=0.04 * PS)
    assert found["error_s"] == pytest.approx(1.5 * PS, abs=0.02 * PS)


def test_settled_fails_a_run_that_still_drifts(tmp_path):
    # 10 ps falling by 0.8 a cycle still moves 0.3 ps over the last two of 12 cycles
    folder = write_run(tmp_path / "drift", 12, lambda time: 10 * PS * 0.8 ** (time / PERIOD))
    with pytest.raises(lock.BenchError, match="still moves"):
        lock.settled(folder, FREF, 12)


def test_settled_fails_a_run_that_stopped_early_or_is_garbled(tmp_path):
    folder = write_run(tmp_path / "short", 16, lambda time: np.full_like(time, 1.5 * PS), stop=10)
    with pytest.raises(lock.BenchError, match="stopped at"):
        lock.settled(folder, FREF, 16)
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / "loop.out").write_text("0 0.35 nan\n")
    with pytest.raises(lock.BenchError, match="non-numeric"):
        lock.settled(broken, FREF, 16)
    with pytest.raises(lock.BenchError, match="no such file"):
        lock.settled(tmp_path / "missing", FREF, 16)
