import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import corner  # noqa: E402


def test_corner_header_without_overrides():
    text = corner.header("ss").splitlines()
    assert text[0].endswith("7nm_SS.pm")
    assert ".temp 125" in text and ".param vdd=0.665" in text
    assert ".param res_scale=1.2" in text and ".param cap_scale=1.2" in text


def test_temperature_supply_and_passives_override():
    text = corner.header("ff", ["res_scale=1.2", "cap_scale=1.2"], temp=125, vdd=0.665).splitlines()
    assert text[0].endswith("7nm_FF.pm")
    assert ".temp 125" in text and ".temp -40" not in text
    assert ".param vdd=0.665" in text and ".param vdd=0.735" not in text
    assert ".param res_scale=1.2" in text and ".param cap_scale=1.2" in text


def test_command_line_override():
    run = subprocess.run([sys.executable, "tools/corner.py", "ss", "--temp", "-40", "--vdd", "0.7"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert ".temp -40" in run.stdout.splitlines() and ".param vdd=0.7" in run.stdout.splitlines()


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        corner.header("nokit_0p70v_25c")


def test_garbled_temperature_fails():
    run = subprocess.run([sys.executable, "tools/corner.py", "ss", "--temp", "cold"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
