import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "block"))

import open_loop  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 312.5e-12


def finished(stdout="open bench done\n", stderr="", code=0):
    return subprocess.CompletedProcess(["ngspice"], code, stdout, stderr)


def test_check_run_needs_the_end_marker_and_a_clean_exit(tmp_path):
    open_loop.check_run(tmp_path, finished(), "open bench done\n")
    with pytest.raises(MeasureError, match="no \"open bench done\""):
        open_loop.check_run(tmp_path, finished(stdout=""), "")
    with pytest.raises(MeasureError, match="exit 1"):
        open_loop.check_run(tmp_path, finished(code=1), "open bench done\n")
    log = "Error: no such vector hp\nopen bench done\n"
    with pytest.raises(MeasureError, match="no such vector"):
        open_loop.check_run(tmp_path, finished(stdout=log), log)


def test_step_schedule_phases_levels_and_length():
    corners, cycles = open_loop.step_schedule(PERIOD, dv=0.004, spacing=3)
    assert cycles == open_loop.SKIP_CYCLES + 4 * 3
    steps = list(zip(corners[1::2], corners[2::2]))
    assert len(steps) == 4
    for index, ((start, before), (end, after)) in enumerate(steps):
        centre = (start + end) / 2
        assert centre / PERIOD == pytest.approx(open_loop.SKIP_CYCLES + 3 * index + open_loop.STEP_PHASES[index])
        assert end - start == pytest.approx(open_loop.STEP_RAMP)
        assert after == pytest.approx(0.004 * open_loop.STEP_LEVELS[index])
        assert before == pytest.approx(0.004 * (open_loop.STEP_LEVELS[index - 1] if index else 0))
    with pytest.raises(MeasureError):
        open_loop.step_schedule(PERIOD, dv=0.0)


def test_step_deck_drives_both_sides_and_writes_the_probes():
    corners, cycles = open_loop.step_schedule(PERIOD, dv=0.004, spacing=3)
    text = open_loop.step_deck("header.spice", "cells.spice", 1 / PERIOD, 1, 3, -0.14, 0.35, corners, cycles, 0.73)
    sources = {name: [float(value) for value in re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.M)[1].split()]
               for name in ("vhp", "vhn")}
    # hp and hn split each step evenly about the common mode
    for hp, hn, (time, deviation) in zip(zip(*[iter(sources["vhp"])] * 2), zip(*[iter(sources["vhn"])] * 2), corners):
        assert hp[0] == pytest.approx(time) and hn[0] == pytest.approx(time)
        assert hp[1] - hn[1] == pytest.approx(-0.14 + deviation)
        assert hp[1] + hn[1] == pytest.approx(0.7)
    assert re.search(r"^wrdata open\.out v\(hp\) v\(hn\) v\(vcp\) v\(vcn\) v\(clk_p\) v\(clk_n\)$", text, re.M)
    assert re.search(rf"\bcycles={cycles}\b", text) and "sumlevel=0.73" in text


def curved_line(lock, slope=-0.45e-9, bend=0.8e-9):
    """A held line whose error falls with the control and flattens above lock, as the line's does."""
    runs = []

    def held(folder, header, netlist, fref, band, trim, vd, cm, cycles):
        runs.append(vd)
        offset = vd - lock
        return {"vd": vd, "error_s": slope * offset + bend * offset ** 2, "sumlevel": 0.73}
    return held, runs


@pytest.mark.parametrize("lock, count", [(-0.1, 2), (-0.143, 3), (-0.06, 3)])
def test_lock_control_reads_the_zero_of_the_line_error(monkeypatch, tmp_path, lock, count):
    held, runs = curved_line(lock)
    monkeypatch.setattr(open_loop, "held", held)
    vd, points = open_loop.lock_control(tmp_path, "header", "cells", 3.2e9, 1, 3, 0.35)
    assert len(runs) == count and len(points) == count
    assert vd == pytest.approx(lock, abs=0.001)


def test_lock_control_outside_the_band_or_a_rising_line_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(open_loop, "held", curved_line(-0.6, bend=0)[0])
    with pytest.raises(MeasureError, match="outside the band"):
        open_loop.lock_control(tmp_path, "header", "cells", 3.2e9, 1, 3, 0.35)
    monkeypatch.setattr(open_loop, "held", curved_line(-0.1, slope=+0.45e-9, bend=0)[0])
    with pytest.raises(MeasureError, match="does not fall"):
        open_loop.lock_control(tmp_path, "header", "cells", 3.2e9, 1, 3, 0.35)


@pytest.mark.parametrize("fref", [1.6e9, 2.3e9, 3.2e9, 1.7e9])
def test_deck_period_covers_every_cycle_asked_for(fref):
    cycles = 14
    period = float(open_loop.params_of(fref, 1, 3, -0.1, 0.0, cycles)["tclk"])
    assert cycles * period >= cycles / fref * (1 - 1e-9)
