import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT / "tests"))

import line  # noqa: E402
from ngspice_stand_in import ngspice_on_path  # noqa: E402


@pytest.mark.parametrize("command", [["benches/block/line.py", "self-test"], ["benches/block/pump.py", "selftest"]])
def test_bench_measurements(command):
    run = subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


# end markers

def last_control_command(text):
    control = text.split(".control\n", 1)[1].split(".endc\n", 1)[0]
    return [row.strip() for row in control.splitlines() if row.strip()][-1]


@pytest.mark.parametrize("deck, marker", [("rc.sp", "rc bench done"), ("pump_open.sp", "open bench done")])
def test_deck_ends_with_the_marker_its_bench_requires(deck, marker):
    assert last_control_command((ROOT / "benches" / "block" / deck).read_text()) == f'echo "{marker}"'


def test_line_band_run_ends_with_its_marker():
    setup = line.make_setup(corner="tt")
    stimulus = line.band_stimulus(setup, 2, 400e-12, [(0, -0.1, 1e-12, 1e-9), (1, 0.1, 1e-12, 1e-9)], "",
                                  [1e-10, 1e-10])
    assert last_control_command(stimulus) == 'echo "line bench done"'


def test_line_run_needs_its_marker_on_a_line_of_its_own(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    setup = line.make_setup(corner="tt")
    levels = "level 0 done at step 1e-12\nlevel 1 done at step 1e-12\n"
    ngspice_on_path(tmp_path / "bin", levels + "line bench done\n", monkeypatch)
    assert line.simulate(setup, tmp_path / "run", line.DECK, "", "line bench done").endswith("line bench done\n")
    for cut in (levels, levels + "line bench done at step 1e-12\n"):
        ngspice_on_path(tmp_path / "bin", cut, monkeypatch)
        with pytest.raises(line.MeasureError, match="no 'line bench done'"):
            line.simulate(setup, tmp_path / "run", line.DECK, "", "line bench done")
