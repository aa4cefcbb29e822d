import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import detector  # noqa: E402
import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.offset import largest, read_raw_last, settled_shifts, snapshot_lines  # noqa: E402

PERIOD = 312.5e-12


def write_raw(path, names, rows):
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)


# snapshot of a raw file

def test_last_point_of_a_raw_file(tmp_path):
    names = ["time", "v(a)", "v(x1.b)", "v(n.x1.nm1#di)", "i(vsup)"]
    write_raw(tmp_path / "run.raw", names, [[0, 0.1, 0.2, 0.3, 1e-3], [1e-12, 0.4, 0.5, 0.6, 2e-3]])
    found, row = read_raw_last(tmp_path / "run.raw")
    assert found == names
    assert list(row) == [1e-12, 0.4, 0.5, 0.6, 2e-3]
    assert snapshot_lines(found, row) == [".ic v(a)=0.4", ".ic v(x1.b)=0.5"]


def test_a_short_or_missing_raw_file_fails(tmp_path):
    names = ["time", "v(a)"]
    write_raw(tmp_path / "run.raw", names, [[0, 0.1], [1e-12, 0.4]])
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-4])
    with pytest.raises(MeasureError):
        read_raw_last(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(MeasureError):
        read_raw_last(tmp_path / "text.raw")
    with pytest.raises(MeasureError):
        read_raw_last(tmp_path / "absent.raw")


def test_a_snapshot_without_nodes_or_with_nan_fails():
    with pytest.raises(MeasureError):
        snapshot_lines(["time", "i(vsup)"], [0.0, 1e-3])
    with pytest.raises(MeasureError):
        snapshot_lines(["time", "v(a)"], [0.0, math.nan])


# settled shift of a seed from the nominal

def decay(final, start, retention, count, slow=0.0):
    return [final + (start - final) * retention ** k + slow * 0.97 ** k for k in range(count)]


def test_settled_shifts_of_known_seeds():
    nominal = decay(1.0e-12, 1.6e-12, 0.8, 12, slow=0.3e-12)
    seeds = [[n + shift * (1 - 0.75 ** k) for k, n in enumerate(nominal)] for shift in (2.0e-12, -0.5e-12)]
    fit = settled_shifts(nominal, seeds, skip=2)
    assert fit["retention"] == pytest.approx(0.75, abs=0.002)
    assert fit["shifts"][0] == pytest.approx(2.0e-12, rel=1e-3)
    assert fit["shifts"][1] == pytest.approx(-0.5e-12, rel=1e-3)


def test_settled_shifts_keep_each_seed_its_own_sign_and_order():
    nominal = [0.0] * 12
    first = [1.0e-12 * (1 - 0.7 ** k) for k in range(12)]
    second = [-3.0e-12 * (1 - 0.7 ** k) for k in range(12)]
    assert settled_shifts(nominal, [first, second])["shifts"] == pytest.approx([1.0e-12, -3.0e-12], rel=1e-3)
    assert settled_shifts(nominal, [second, first])["shifts"] == pytest.approx([-3.0e-12, 1.0e-12], rel=1e-3)


def test_settled_shifts_refuse_short_runs_and_no_runs():
    with pytest.raises(MeasureError):
        settled_shifts([0.0] * 4, [[1e-12] * 4], skip=2)
    with pytest.raises(MeasureError):
        settled_shifts([0.0] * 12, [])


def test_largest_magnitude_in_either_order():
    assert largest([1.0, -3.0, 2.0]) == 1
    assert largest([-3.0, 1.0, 2.0]) == 0
    assert largest([2.0, 1.0, -3.0]) == 2
    with pytest.raises(MeasureError):
        largest([])
    with pytest.raises(MeasureError):
        largest([1.0, math.nan])


# lock control from the line's delay

def test_lock_control_interpolates_the_half_period():
    levels = [-0.3, -0.15, 0.0, 0.15]
    delays = [200e-12, 170e-12, 150e-12, 130e-12]
    vd = detector.lock_control(delays, levels, 160e-12)
    expected = -0.15 + math.log(160 / 170) / math.log(150 / 170) * 0.15
    assert vd == pytest.approx(expected, rel=1e-9)
    assert detector.lock_control(delays, levels, 300e-12) is None


def test_lock_control_refuses_a_delay_that_rises_with_the_control():
    with pytest.raises(detector.BenchError):
        detector.lock_control([130e-12, 150e-12, 170e-12], [-0.1, 0.0, 0.1], 160e-12)
    with pytest.raises(detector.BenchError):
        detector.lock_control([150e-12], [0.0], 160e-12)


# line delay errors and sources from waves

def square(time, start, high, period, swing=0.15):
    phase = np.mod(time - start, period)
    return np.where(phase < high, swing, -swing)


def write_waves(path, time, vectors):
    columns = [time] + [vectors[name] for name in detector.PROBES]
    np.savetxt(path, np.column_stack(columns))


def test_cycle_errors_and_duty_of_a_known_line(tmp_path):
    time = np.arange(0, 12 * PERIOD, 0.25e-12)
    spacing = PERIOD / 4 + 1.5e-12
    waves = {}
    for tap, start, high in (("tap0", 0.0, 0.52 * PERIOD), ("tap4", spacing, PERIOD / 2), ("tap8", 2 * spacing, PERIOD / 2)):
        wave = square(time, start + 10e-12, high, PERIOD)
        waves[f"{tap}p"], waves[f"{tap}n"] = 0.5 + wave, 0.5 - wave
    for name in ("vcp", "vcn", "xap", "xan", "xbp", "xbn", "xcp.sp", "xcp.sn"):
        waves[name] = np.full_like(time, 0.4)
    waves["xap"] = np.full_like(time, 0.45)
    (tmp_path / "run").mkdir()
    write_waves(tmp_path / "run" / "loop.out", time, waves)
    errors, read = detector.cycle_errors(tmp_path / "run", 1 / PERIOD, 12)
    assert errors == pytest.approx([3.0e-12] * len(errors), abs=0.3e-12)
    found = detector.sources(read, 1 / PERIOD, 6)
    assert found["tap0_duty_pct"] == pytest.approx(52.0, abs=0.2)
    assert found["tap4_duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert found["xor_a_mean_mv"] == pytest.approx(50.0, abs=0.1)
    assert found["xor_b_mean_mv"] == pytest.approx(0.0, abs=0.1)


def test_cycle_errors_of_a_short_or_garbled_run_fail(tmp_path):
    time = np.arange(0, 3 * PERIOD, 0.25e-12)
    waves = {name: np.full_like(time, 0.4) for name in detector.PROBES}
    (tmp_path / "short").mkdir()
    write_waves(tmp_path / "short" / "loop.out", time, waves)
    with pytest.raises(detector.BenchError):
        detector.cycle_errors(tmp_path / "short", 1 / PERIOD, 12)
    (tmp_path / "garbled").mkdir()
    (tmp_path / "garbled" / "loop.out").write_text("0 0.1 x\n")
    with pytest.raises(detector.BenchError):
        detector.cycle_errors(tmp_path / "garbled", 1 / PERIOD, 12)


# mismatch draws

def test_seeded_offsets_repeat_and_scale_with_fins():
    cell = ".subckt cell a b\nN1 a b 0 0 nmos_lvt nfin=4 l=21n $ one\nN2 a b 0 0 nmos_lvt nfin=16 l=21n\n.ends cell\n"
    first = mismatch.mismatched(cell, "cell", "alder", "_x")
    assert first == mismatch.mismatched(cell, "cell", "alder", "_x")
    assert first != mismatch.mismatched(cell, "cell", "birch", "_x")
    assert ".subckt cell_x a b" in first and ".ends cell_x" in first and "$ one" in first
    small = [float(mismatch.mismatched(cell, "cell", f"s{n}", "").split("delvtrand=")[1].split()[0]) for n in range(2000)]
    sigma = math.sqrt(sum(value * value for value in small) / len(small))
    assert 0.0045 < sigma < 0.0055
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(cell.replace("nfin=4 ", ""), "cell", "alder", "_x")
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(cell, "other", "alder", "_x")
