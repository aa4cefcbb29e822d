import hashlib
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def project(tmp_path, table=None, drop_plot=None):
    root = tmp_path / "project"
    for source, target in (("limits.toml", "signoff/strobe.limits.toml"), ("strobe.toml", "signoff/strobe.toml"),
                           ("pending", "signoff/pending"), ("architecture.md", "doc/architecture.md"),
                           ("template.md", "tools/datasheet.template.md")):
        (root / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, root / target)
    (root / "doc" / "plots").mkdir(parents=True)
    for name, _, _ in datasheet.PLOTS:
        if name != drop_plot:
            (root / "doc" / "plots" / name).write_bytes(b"png")

    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(table if table is not None else (CASES / "table.md").read_text())
    shutil.copy(CASES / "values.csv", run / "spec" / "values.csv")
    inputs = {name: hashlib.sha256((root / name).read_bytes()).hexdigest()
              for name in ("signoff/strobe.toml", "signoff/strobe.limits.toml")}
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    return root, run


def row_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_margins_and_runs(tmp_path):
    root, run = project(tmp_path)
    text = datasheet.build(run, root=root, commit="abc1234")
    assert "| 2.25 ps | ss_0p665v_125c | +0.75 ps |" in row_of(text, "static_phase_error")
    assert "| 5.97 GHz | ss_0p665v_125c | +2.77 GHz |" in row_of(text, "band_high")
    assert "| 4.5 ps | tt_0p70v_25c | -1.5 ps |" in row_of(text, "ripple_jitter")
    assert "| 52 % | ff_0p735v_m40c | +1 % |" in row_of(text, "duty_window")
    assert "loop: transistor loop run" in row_of(text, "static_phase_error")
    assert "duty cycle \\| both edges" in row_of(text, "duty_window")
    assert "SIGNOFF OPEN" in text and "abc1234" in text
    assert "clk -> line -> strobe" in text and "| 0x0 | CODE |" in text
    assert "![" in text and "../plots/phase_noise.png" in text


def test_margin_takes_the_nearer_limit_from_either_side():
    window = {"min": 47, "max": 53}
    assert datasheet.margin(window, 52) == pytest.approx(1)
    assert datasheet.margin(window, 48) == pytest.approx(1)
    assert datasheet.margin(window, 46) == pytest.approx(-1)
    assert datasheet.margin({"max": 3}, 2.25) == pytest.approx(0.75)
    assert datasheet.margin({"min": 3.2}, 2.25) == pytest.approx(-0.95)
    assert datasheet.margin({}, 1.0) is None


def test_unmet_rows_and_pending_are_listed(tmp_path):
    root, run = project(tmp_path)
    text = datasheet.build(run, root=root, commit="abc1234")
    unmet = text.split("Rows not met in this run:")[1]
    assert "| ripple_jitter | 4.5 ps |" in unmet
    assert "static_phase_error" not in unmet.split("Open items")[0]
    assert "| loop_ripple | the supply-ripple run misses its stretch row |" in unmet


def test_row_without_a_figure_reads_not_measured(tmp_path):
    text = (CASES / "table.md").read_text().replace("| 4.5 | ps | tt_0p70v_25c | 4.5 | 4.5 | missed on the schematic (stretch) |",
                                                   "|  | ps |  |  |  | not measured (stretch) |")
    root, run = project(tmp_path, text)
    unmet = datasheet.build(run, root=root, commit="abc1234").split("Rows not met in this run:")[1]
    assert "| ripple_jitter | not measured | at most 3 | not measured (stretch) |" in unmet


def test_row_missing_from_the_table_fails(tmp_path):
    lines = (CASES / "table.md").read_text().splitlines()
    root, run = project(tmp_path, "\n".join(line for line in lines if "bands" not in line) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="band_high"):
        datasheet.build(run, root=root, commit="x")


def test_garbled_table_fails(tmp_path):
    text = (CASES / "table.md").read_text().replace("| 2.25 | ps |", "| 2.25 ps |")
    root, run = project(tmp_path, text)
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.build(run, root=root, commit="x")
    text = (CASES / "table.md").read_text().replace("| 2.25 | ps |", "| n/a | ps |")
    root, run = project(tmp_path / "again", text)
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.build(run, root=root, commit="x")


def test_run_of_other_sources_fails(tmp_path):
    root, run = project(tmp_path)
    (root / "signoff" / "strobe.toml").write_text((CASES / "strobe.toml").read_text().replace("47", "46"))
    with pytest.raises(datasheet.DatasheetError, match="other sources"):
        datasheet.build(run, root=root, commit="x")


def test_missing_inputs_fail(tmp_path):
    root, run = project(tmp_path, drop_plot="tuning.png")
    with pytest.raises(datasheet.DatasheetError, match="tuning.png"):
        datasheet.build(run, root=root, commit="x")
    root, run = project(tmp_path / "again")
    (run / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report"):
        datasheet.build(run, root=root, commit="x")
