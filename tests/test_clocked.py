import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT / "tools"))

import clocked  # noqa: E402
import corner  # noqa: E402

WINDOW = ["window_early_ps", "window_late_ps", "window_width_ps", "window_centre_ps"]


def test_figures_of_a_known_log():
    log = "sweep: offset -20 ps early 1 late 0\nwindow_early_ps = -4.45\nwindow_late_ps = 4.5\n" \
          "window_width_ps = 8.95\nwindow_centre_ps = 0.025\n"
    found, problems = clocked.check(log, 0, WINDOW)
    assert problems == []
    assert found["window_early_ps"] == pytest.approx(-4.45)
    assert found["window_width_ps"] == pytest.approx(8.95)


def test_garbled_or_failed_logs_fail():
    good = "window_early_ps = -4.45\nwindow_late_ps = 4.5\nwindow_width_ps = 8.95\nwindow_centre_ps = 0.025\n"
    assert clocked.check(good, 1, WINDOW)[1]
    assert clocked.check(good.replace("8.95", "abc"), 0, WINDOW)[1] == ["figure window_width_ps missing"]
    assert clocked.check(good.replace("8.95", "nan"), 0, WINDOW)[1] == ["figure window_width_ps is nan"]
    assert clocked.check("error: ref or end edge missing\n" + good, 0, WINDOW)[1]
    assert clocked.check("", 0, WINDOW)[1]


# a stand-in window with known, unequal edges replaces the transistor one, and the deck's own sweep and
# bisection must find them through its converter stand-ins
STAND_IN = """.subckt phase_window ref refb end early late vdd vss
bearly early vss v = {{offset < {early}p ? vdd : 0}}
blate late vss v = {{offset > {late}p ? vdd : 0}}
.ends
"""


def window_run(tmp_path, early, late):
    deck = (ROOT / "benches" / "block" / "clocked_window.sp").read_text()
    deck, hits = re.subn(r"^\.include \S*phase_window\.sp$", "", deck, flags=re.M)
    assert hits == 1
    deck = deck.replace("\nvdd vdd 0 {vdd}\n", "\n" + STAND_IN.format(early=early, late=late) + "vdd vdd 0 {vdd}\n")
    source = tmp_path / "clocked_window.sp"
    for name in ("window_delay.sp", "retime_flop.sp"):
        shutil.copy(ROOT / "analog" / name, tmp_path / name)
    source.write_text(deck.replace("../../analog/", ""))
    (tmp_path / "deck.sp").write_text(clocked.compose(source, corner.header("tt")))
    corner.spiceinit(tmp_path)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)),
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return clocked.check(run.stdout, run.returncode, WINDOW)


def test_window_deck_finds_known_edges(tmp_path):
    found, problems = window_run(tmp_path, -5.3, 7.1)
    assert problems == []
    assert found["window_early_ps"] == pytest.approx(-5.3, abs=0.15)
    assert found["window_late_ps"] == pytest.approx(7.1, abs=0.15)
    assert found["window_width_ps"] == pytest.approx(12.4, abs=0.3)
    assert found["window_centre_ps"] == pytest.approx(0.9, abs=0.15)
