import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import loop  # noqa: E402
from ngspice_stand_in import ngspice_on_path  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop"

FREF = 3.2e9
PERIOD_PS = 1e12 / FREF


def straight_line(slow_ps, fast_ps, low=-0.35, high=0.35):
    """A line whose delay falls linearly from slow_ps at the low end of the control to fast_ps at the high end."""
    return lambda vd: slow_ps + (fast_ps - slow_ps) * (vd - low) / (high - low)


def error_deg(curve, vd):
    return (curve(vd) / PERIOD_PS - 0.5) * 360


# preset control

def test_preset_lands_on_the_target_on_the_slow_side():
    curve = straight_line(250.0, 100.0)
    vd, predicted = loop.preset_control(curve, (-0.35, 0.35), FREF)
    assert predicted == pytest.approx(45.0, abs=1e-6)
    assert error_deg(curve, vd) == pytest.approx(45.0, abs=1e-6)
    # 45 deg is 39.06 ps over the 156.25 ps half period, and the line gives 150 ps over 0.7 V
    assert vd == pytest.approx(-0.35 + (250.0 - 156.25 - 39.0625) / 150.0 * 0.7, abs=1e-6)


def test_preset_takes_the_fast_side_when_the_slow_side_is_short():
    # the slow end reaches 13.5 deg, so the fast side is taken, 20 deg beyond the target
    curve = straight_line(180.0, 60.0)
    vd, predicted = loop.preset_control(curve, (-0.35, 0.35), FREF)
    assert predicted == pytest.approx(-65.0, abs=1e-6)
    assert vd > 0
    # 41.5 deg at the slow end is short of 45, and the fast side still comes first
    curve = straight_line(207.0, 60.0)
    vd, predicted = loop.preset_control(curve, (-0.35, 0.35), FREF)
    assert predicted == pytest.approx(-65.0, abs=1e-6)


def test_preset_takes_the_slow_end_when_the_fast_side_is_short():
    # 192.35 ps at the slow end is 41.6 deg, and the fast end reaches only -42.7 deg, short of 65
    curve = straight_line(201.5, 110.0)
    assert error_deg(curve, 0.28) > -65
    vd, predicted = loop.preset_control(curve, (-0.35, 0.35), FREF)
    assert vd == pytest.approx(-0.28)
    assert predicted == pytest.approx(error_deg(curve, -0.28))
    assert 40 < predicted < 45


def test_preset_stays_inside_the_pump_range():
    # neither side reaches 45 deg inside the margins, so the larger end is taken
    curve = straight_line(200.0, 115.0)
    vd, predicted = loop.preset_control(curve, (-0.35, 0.35), FREF)
    assert vd == pytest.approx(-0.35 + 0.07)
    assert predicted == pytest.approx(error_deg(curve, -0.28))
    assert 30 <= predicted < 45


def test_preset_refuses_less_than_30_degrees():
    with pytest.raises(loop.BenchError, match="less than 30"):
        loop.preset_control(straight_line(175.0, 140.0), (-0.35, 0.35), FREF)


def test_preset_refuses_a_rising_line_or_an_empty_range():
    with pytest.raises(loop.BenchError, match="does not fall"):
        loop.preset_control(straight_line(100.0, 250.0), (-0.35, 0.35), FREF)
    with pytest.raises(loop.BenchError, match="empty"):
        loop.preset_control(straight_line(250.0, 100.0), (0.3, -0.3), FREF)


# run length

def test_run_length_is_a_count_from_the_model_lock():
    assert loop.run_cycles(40) == loop.RELEASE_CYCLES + 40 + 4 + 8 + 10
    assert loop.run_cycles(80) - loop.run_cycles(40) == 50


# deck

@pytest.fixture(scope="module")
def deck():
    return loop.deck(Path("header.spice"), Path("cells.spice"), FREF, -0.2, 100, 0.7, PERIOD_PS * 1e-12 / 200)


def test_deck_steps_at_a_200th_of_the_period(deck):
    step, stop, start, largest = re.search(r"^\.tran (\S+) (\S+) (\S+) (\S+) uic$", deck, re.M).groups()
    assert float(largest) == pytest.approx(PERIOD_PS * 1e-12 / 200)
    assert float(stop) == pytest.approx(100 / FREF)
    assert "method" not in deck and "rshunt" not in deck


def test_seeded_strobe_uses_the_mismatched_detectors_and_pump(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "analog" / f"{leaf}.sp").read_text() + "\n" for leaf in loop.LEAVES))
    files = loop.seeded_hierarchy(tmp_path, cells, "birch")
    strobe = files[-1].read_text()
    assert re.search(r"^xxora .* xor_detector_a$", strobe, re.M)
    assert re.search(r"^xxorb .* xor_detector_b$", strobe, re.M)
    assert re.search(r"^xpump .* charge_pump_pump$", strobe, re.M)
    assert re.search(r"^xdxor0 .* xor_detector$", strobe, re.M)
    seeded = files[0].read_text()
    assert seeded.count(".subckt xor_detector_a ") == 1 and seeded.count(".subckt charge_pump_pump ") == 1
    assert "delvtrand=" in seeded


def test_deck_stops_once_the_lock_flag_has_held(deck):
    control = deck.split(".control", 1)[1]
    assert re.search(r"^stop when time > 2\.5e-09$", control, re.M)
    assert re.search(r"^stop when v\(lock\) > 0\.35$", control, re.M)
    assert re.search(r"^if trise < 2\.96875e-08$", control, re.M)
    assert re.search(r"^  let tend = trise \+ 1\.40625e-09$", control, re.M)
    assert "if tend" not in control
    check = loop.deck(Path("header.spice"), Path("cells.spice"), FREF, 0.0, 2, 0.7, 1.5625e-12)
    assert "stop when" not in check and re.search(r"^run$", check, re.M)


def last_control_command(text):
    control = text.split(".control", 1)[1].split(".endc", 1)[0]
    return [line.strip() for line in control.splitlines() if line.strip() and not line.startswith("*")][-1]


def test_deck_ends_with_its_marker(deck):
    assert last_control_command(deck) == 'echo "loop run done"'
    check = loop.deck(Path("header.spice"), Path("cells.spice"), FREF, 0.0, 2, 0.7, 1.5625e-12)
    assert last_control_command(check) == 'echo "loop run done"'
    ripple = loop.deck(Path("header.spice"), Path("cells.spice"), FREF, 0.0, 100, 0.7, 1.5625e-12, ripple=0.01)
    assert last_control_command(ripple) == 'echo "loop run done"'


# the cases are the stdout of ngspice under python3 benches/loop.py --check at tt, whole and cut where the
# transient starts

def test_a_run_that_printed_its_marker_passes(tmp_path, monkeypatch):
    ngspice_on_path(tmp_path / "bin", (CASES / "ngspice_done.log").read_text(), monkeypatch)
    loop.simulate(tmp_path, "* deck\n")
    assert "loop run done" in (tmp_path / "ngspice.log").read_text()


def test_a_run_without_its_marker_fails_though_ngspice_exits_with_0(tmp_path, monkeypatch):
    ngspice_on_path(tmp_path / "bin", (CASES / "ngspice_cut.log").read_text(), monkeypatch)
    with pytest.raises(loop.BenchError, match="no 'loop run done'"):
        loop.simulate(tmp_path, "* deck\n")
    # the deck's own echo line, quoted in a message, is no marker
    quoted = (CASES / "ngspice_cut.log").read_text() + 'Error on line 3674: echo "loop run done"\n'
    ngspice_on_path(tmp_path / "bin", quoted, monkeypatch)
    with pytest.raises(loop.BenchError):
        loop.simulate(tmp_path, "* deck\n")


def test_header_vdd_is_read_or_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=0.665\n")
    assert loop.header_vdd(header) == pytest.approx(0.665)
    header.write_text(".temp 125\n.param vdd={x}\n")
    with pytest.raises(loop.BenchError, match="no vdd"):
        loop.header_vdd(header)


def test_deck_bridges_switch_in_15_ps(deck):
    for name in ("sense", "logic", "drive"):
        line = re.search(rf"^\.model {name} .*$", deck, re.M).group(0)
        delays = re.findall(r"(?:rise_delay|fall_delay|t_rise|t_fall|delay)=(\S+)", line)
        assert delays and all(float(value) == pytest.approx(15e-12) for value in delays), line


def test_deck_vectors_keep_the_wrapper_bit_order(deck):
    inputs, outputs = re.search(r"^alogic \[([^]]*)\] \[([^]]*)\] logic$", deck, re.M).groups()
    assert inputs.split() == ["clk_div_d", "early_d", "late_d", "rc_done_d"]
    outputs = outputs.split()
    assert len(outputs) == 30
    assert outputs[:5] == ["bt5_d", "bt4_d", "bt3_d", "bt2_d", "bt1_d"]
    assert outputs[10:13] == ["force_slow_d", "force_fast_d", "rc_start_d"]
    assert outputs[19:27] == [f"w{n}_d" for n in range(7, -1, -1)]
    assert outputs[27:] == ["lock_d", "lock_lost_d", "cal_fail_d"]


def test_deck_loads_every_bridge_input_and_drives_every_control_by_an_inverter(deck):
    for name in loop.SENSES:
        assert re.search(rf"^xload_{name} {name} load_{name} vbench 0 gate$", deck, re.M)
    for name in loop.CONTROLS + loop.STATUS:
        assert re.search(rf"^xdrive_{name} drive_{name} {name} vbench 0 gate$", deck, re.M)
    assert re.search(r"^Nn out in vss vss nmos_rvt", deck, re.M) and re.search(r"^Np out in vdd vdd pmos_rvt", deck, re.M)


def test_deck_presets_the_control_and_keeps_the_strobe_alone_on_its_supply(deck):
    assert re.search(r"^\.ic v\(vcp\)=0\.2500 v\(vcn\)=0\.4500 ", deck, re.M)
    dut = re.search(r"^xdut (.*) strobe$", deck, re.M).group(1).split()
    assert dut[-3:] == ["vcn", "vdd", "0"] and dut.count("vdd") == 1
    assert not re.search(r"^x\S+ .* vdd 0 gate$", deck, re.M)


def test_wrapper_presets_the_registers_and_passes_the_synchroniser():
    text = loop.WRAPPER.read_text()
    assert "write(" not in text
    for register, value in (("lock_count", "LOCK_COUNT"), ("trim_override_value", "TRIM"), ("code", "CODE")):
        assert f"force logic_top.registers.{register} = {value};" in text
    assert "force logic_top.registers.mode = {1'b1, 2'b00, BAND, 1'b0, 1'b1};" in text
    assert "#1 force logic_top.rst_sync_n = 1'b1;" in text
    assert re.search(r"#\(START_PS\);\s+@\(posedge clk\);\s+force logic_top\.registers\.mode = ", text)
    assert "assign drive = ~{band_therm, trim, force_slow, force_fast, rc_start, odd_sel, even_sel, weight," in text


# released cycles

class Record:
    def __init__(self, starts, errors):
        self.start = np.asarray(starts)
        self.error_deg = np.asarray(errors)


def test_released_errors_start_after_release():
    record = Record([0.0, 1.0, 2.0, 3.0, 4.0], [-50.0, -50.0, 70.0, 60.0, 50.0])
    assert loop.released_errors(record, 1.5) == [70.0, 60.0, 50.0]
    assert loop.released_errors(record, 2.0) == [70.0, 60.0, 50.0]
    with pytest.raises(loop.BenchError, match="fewer than two"):
        loop.released_errors(record, 3.5)


# the wrapper in Icarus alone

def wrapper_edges(tmp_path, preset_band):
    sources = [ROOT / line.strip() for line in (ROOT / "rtl" / "strobe_ctrl.f").read_text().splitlines() if line.strip()]
    testbench = ROOT / "tests" / "cases" / "loop" / "strobe_loop_tb.sv"
    build = subprocess.run(["iverilog", "-g2012", "-s", "strobe_loop_tb", f"-Pstrobe_loop_tb.PRESET_BAND={preset_band}",
                            "-o", str(tmp_path / "tb.vvp"), *map(str, sources), str(loop.WRAPPER), str(testbench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and "end" in run.stdout.splitlines(), run.stdout + run.stderr
    lines = {int(words[1]): words for words in (line.split() for line in run.stdout.splitlines()) if words[0] == "edge"}
    return run.stdout, lines


def test_wrapper_holds_then_releases_in_track_start(tmp_path):
    stdout, lines = wrapper_edges(tmp_path, 0)

    # held at reset values until the sequencer sees MODE on the second rising edge, then band 3, trim 21 and no
    # force
    assert "start band_therm 00000 trim 31 force 11" in stdout
    release = min(edge for edge, words in lines.items() if words[7] == "00")
    assert release == 2
    assert all(lines[edge][3:8:2] == ["00000", "31", "11"] for edge in range(1, release))
    assert all(lines[edge][3:8:2] == ["00111", "21", "00"] for edge in range(release, 24))

    # the code stays at 0, with no weight unit set; lock after eight samples in the window
    assert lines[23][9] == "00000000"
    lock = min(edge for edge, words in lines.items() if words[11] == "1")
    assert lock - release == 8


def test_wrapper_holds_in_the_run_band_when_it_starts_at_lock(tmp_path):
    stdout, lines = wrapper_edges(tmp_path, 1)
    assert "start band_therm 00111 trim 21 force 11" in stdout
    release = min(edge for edge, words in lines.items() if words[7] == "00")
    assert release == 2
    assert all(lines[edge][3:8:2] == ["00111", "21", "11"] for edge in range(1, release))
    assert all(lines[edge][3:8:2] == ["00111", "21", "00"] for edge in range(release, 24))


# near-lock retention of transistors and model

def settling(gain, lag_cycles, cycles=60, start=45.0, final=1.3):
    from measure import lag
    taps = lag.weights(lag_cycles)
    control = [1.0] * 5
    for _ in range(cycles):
        seen = sum(weight * control[-1 - index] for index, weight in enumerate(taps))
        control.append(control[-1] - gain * seen)
    return [start * value + final for value in control[4:4 + cycles]]


def test_retention_figures_of_known_loops():
    from measure import lag
    faster, slower = settling(0.28, 0.7), settling(0.236, 0.0)
    found = loop.retention_figures(faster, slower)
    r_transistor, r_model = lag.retention(0.28, 0.7)[0], 1 - 0.236
    assert found["retention_transistor"] == pytest.approx(r_transistor, abs=1e-4)
    assert found["retention_model"] == pytest.approx(r_model, abs=1e-4)
    expected = abs((1 - r_transistor) - (1 - r_model)) / (1 - r_transistor) * 100
    assert found["retention_error_pct"] == pytest.approx(expected, abs=0.05)

    # the transistors' 1 - r is the reference, so the swapped pair gives another share
    swapped = loop.retention_figures(slower, faster)
    assert swapped["retention_error_pct"] == pytest.approx(expected * (1 - r_transistor) / (1 - r_model), abs=0.05)


def test_retention_figures_of_one_loop_agree():
    same = settling(0.25, 0.5)
    assert loop.retention_figures(same, same)["retention_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_retention_figures_fail_on_a_short_or_garbled_settling():
    from measure import MeasureError
    with pytest.raises(MeasureError):
        loop.retention_figures(settling(0.25, 0.5)[:12], settling(0.25, 0.5))
    with pytest.raises(MeasureError):
        loop.retention_figures(settling(0.25, 0.5), [float("nan")] * 60)


# judged figures

JUDGED_3G2 = ["lock_error_deg", "lock_flag", "initial_error_deg", "duty_pct", "power_mw", "spe_ps",
              "settling_error_pct", "retention_error_pct"]


def test_step_figures_of_known_loops():
    # the two-run form's short sequences: 24 cycles from a 10 deg step about a static error
    from measure import lag
    faster, slower = settling(0.28, 0.7, 24, 10.0, 0.6), settling(0.236, 0.0, 24, 10.0, -0.4)
    found = loop.step_figures(faster, slower)
    r_transistor, r_model = lag.retention(0.28, 0.7)[0], 1 - 0.236
    assert found["retention_transistor"] == pytest.approx(r_transistor, abs=1e-4)
    assert found["retention_model"] == pytest.approx(r_model, abs=1e-4)
    assert found["settled_error_transistor_deg"] == pytest.approx(0.6, abs=1e-3)
    assert found["settled_error_model_deg"] == pytest.approx(-0.4, abs=1e-3)
    expected = abs((1 - r_transistor) - (1 - r_model)) / (1 - r_transistor) * 100
    assert found["retention_error_pct"] == pytest.approx(expected, abs=0.05)

    # each settling time as the long sequence of the same loop gives it about its mean
    from measure import settling_cycles
    for name, gain, lag_cycles in (("transistor", 0.28, 0.7), ("model", 0.236, 0.0)):
        assert found[f"settling_cycles_{name}"] == pytest.approx(
            settling_cycles(settling(gain, lag_cycles, 80, 10.0, 0.0)), abs=2e-3)
    transistor, model = found["settling_cycles_transistor"], found["settling_cycles_model"]
    assert found["settling_error_pct"] == pytest.approx(abs(transistor - model) / transistor * 100)

    swapped = loop.step_figures(slower, faster)
    assert swapped["retention_error_pct"] == pytest.approx(expected * (1 - r_transistor) / (1 - r_model), abs=0.05)
    assert swapped["settling_error_pct"] == pytest.approx(abs(transistor - model) / model * 100)


def test_step_figures_fail_on_a_short_garbled_or_rising_step():
    from measure import MeasureError
    with pytest.raises(MeasureError):
        loop.step_figures(settling(0.25, 0.5, 10, 10.0), settling(0.25, 0.5, 24, 10.0))
    with pytest.raises(MeasureError):
        loop.step_figures(settling(0.25, 0.5, 24, 10.0), [float("nan")] * 24)
    with pytest.raises(MeasureError):
        loop.step_figures([10.0 * 1.1 ** n for n in range(24)], settling(0.25, 0.5, 24, 10.0))


def test_short_deck_runs_its_whole_length(deck):
    short = loop.deck(Path("header.spice"), Path("cells.spice"), FREF, -0.2, 44, 0.7, 1.5625e-12, stop=False)
    control = short.split(".control", 1)[1]
    assert "stop when" not in control and re.search(r"^run$", control, re.M)
    assert "stop when" in deck


def test_judged_figures_of_each_run():
    assert sorted(loop.judged_figures(3.2e9, None, True, True)) == sorted(JUDGED_3G2)
    assert sorted(loop.judged_figures(1.6e9, None, False, True)) == sorted(
        ["lock_error_deg", "lock_flag", "initial_error_deg", "settling_error_pct", "retention_error_pct"])
    assert "spe_ps" not in loop.judged_figures(3.2e9, None, False, True)
    assert "settling_error_pct" not in loop.judged_figures(3.2e9, None, True, False)
    assert "retention_error_pct" not in loop.judged_figures(3.2e9, None, True, False)
    assert loop.judged_figures(3.2e9, 0.01, False, False) == ["pp_jitter_ps"]
    assert sorted(loop.judged_figures(1.6e9, None, False, True, True)) == sorted(
        ["lock_error_deg", "lock_flag", "step_error_deg", "model_initial_error_deg", "model_lock_cycles",
         "settling_error_pct", "retention_error_pct"])


def run_figures():
    return {"lock_error_deg": 1.2, "lock_flag": 1, "duty_pct": 50.3, "analog_power_mw": 7.5, "logic_power_mw": 0.4,
            "power_mw": 7.9, "initial_error_deg": 44.0, "divide_ratio": 4.0, "spe_ps": 1.1, "worst_seed": 2,
            "settling_error_pct": 12.0, "retention_error_pct": 4.0}


@pytest.mark.parametrize("name", JUDGED_3G2)
@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_a_judged_figure_missing_or_not_finite_fails(name, value):
    figures = run_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(loop.BenchError, match=rf"not finite: {name} "):
        loop.printed_figures(figures, JUDGED_3G2)


def test_figures_that_no_row_judges_are_left_out_when_not_finite(capsys):
    figures = run_figures() | {"spe_nominal_ps": math.nan, "analog_power_mw": math.inf}
    del figures["spe_ps"]
    printed = loop.printed_figures(figures, loop.judged_figures(1.6e9, None, False, True))
    assert "spe_nominal_ps" not in printed and "analog_power_mw" not in printed
    assert printed["power_mw"] == 7.9 and printed["lock_flag"] == 1
    notes = capsys.readouterr().err
    assert "spe_nominal_ps left out as nan" in notes and "analog_power_mw left out as inf" in notes


def bench_without_runs(monkeypatch, tmp_path, figures):
    """main() at tt and 3.2 GHz with the model, the detector seeds and the transistor run replaced by figures."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["loop.py", "--corner", "tt", "--fref", "3.2G", "--out", str(tmp_path)])
    model = {"band": 3, "trim": 21, "vd": -0.2, "cycles": 60, "errors": [40.0 - n for n in range(40)], "vd_lock": 0.1}
    seeding = {"seed": "cedar", "index": 2, "offsets": [0.5, -1.0, 1.5], "nominal": 0.2, "log": ["seeds"]}
    monkeypatch.setattr(loop, "from_model", lambda *args, **kwargs: model)
    monkeypatch.setattr(loop, "worst_seed", lambda *args, **kwargs: seeding)
    monkeypatch.setattr(loop, "seeded_hierarchy", lambda *args, **kwargs: None)
    monkeypatch.setattr(loop, "compile_logic", lambda *args, **kwargs: None)
    monkeypatch.setattr(loop, "simulate", lambda *args, **kwargs: None)
    monkeypatch.setattr(loop, "measure", lambda *args, **kwargs: (dict(figures), ["run"]))


def test_bench_prints_its_figures_without_nan(monkeypatch, tmp_path, capsys):
    figures = run_figures() | {"spe_nominal_ps": 1.1, "analog_power_mw": math.nan}
    del figures["spe_ps"], figures["worst_seed"]
    bench_without_runs(monkeypatch, tmp_path, figures)
    assert loop.main() == 0
    printed = capsys.readouterr()
    assert "spe_ps = 1.1000" in printed.out and "power_mw = 7.9000" in printed.out and "worst_seed = 2" in printed.out
    assert "nan" not in printed.out and "analog_power_mw" not in printed.out
    assert "analog_power_mw left out as nan" in printed.err


@pytest.mark.parametrize("name, measured", [("power_mw", "power_mw"), ("spe_ps", "spe_nominal_ps")])
def test_bench_fails_when_a_judged_figure_was_not_computed(monkeypatch, tmp_path, capsys, name, measured):
    figures = run_figures() | {"spe_nominal_ps": 1.1, measured: math.nan}
    del figures["spe_ps"], figures["worst_seed"]
    bench_without_runs(monkeypatch, tmp_path, figures)
    with pytest.raises(SystemExit) as stopped:
        loop.main()
    assert stopped.value.code == f"loop.py: judged figures missing or not finite: {name} nan"
    printed = capsys.readouterr().out
    assert "cpu_seconds" in printed and "lock_error_deg" not in printed and " = nan" not in printed


def step_run_figures():
    return {"lock_error_deg": 0.9, "lock_flag": 1, "step_error_deg": 9.6, "model_initial_error_deg": 44.0,
            "model_lock_cycles": 41, "settling_error_pct": 3.0, "retention_error_pct": 2.0, "two_run_form": 1}


def two_run_bench(monkeypatch, tmp_path, figures):
    """main() at tt and 1.6 GHz in the two-run form, the model and the transistor run replaced by figures."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["loop.py", "--corner", "tt", "--fref", "1.6G", "--out", str(tmp_path),
                                      "--form", "two-run"])
    model = {"band": 4, "trim": 15, "vd": -0.1, "cycles": 44, "errors": [10.0 * 0.8 ** n for n in range(44)],
             "vd_lock": -0.12, "settling": {"errors": [45.0 * 0.8 ** n for n in range(256)], "lock": 41, "vd": 0.2}}
    calls = []
    monkeypatch.setattr(loop, "from_model", lambda *args, **kwargs: calls.append(kwargs) or model)
    monkeypatch.setattr(loop, "worst_seed", lambda *args, **kwargs: pytest.fail("no seed in the two-run form"))
    monkeypatch.setattr(loop, "compile_logic", lambda *args, **kwargs: calls.append(kwargs))
    monkeypatch.setattr(loop, "simulate", lambda folder, text: calls.append(text))
    monkeypatch.setattr(loop, "measure_step", lambda *args, **kwargs: (dict(figures), ["run"]))
    return calls


def test_bench_takes_the_two_run_form_when_asked(monkeypatch, tmp_path, capsys):
    calls = two_run_bench(monkeypatch, tmp_path, step_run_figures())
    assert loop.main() == 0
    assert calls[0] == {"from_lock": False, "step": True}
    assert calls[1] == {"preset_band": True}
    assert "stop when" not in calls[2].split(".control", 1)[1]
    printed = capsys.readouterr().out
    assert "two_run_form = 1" in printed and "retention_error_pct = 2.0000" in printed


@pytest.mark.parametrize("name, value, message", [("step_error_deg", -9.6, r"started -9\.60 deg"),
                                                   ("step_error_deg", 4.0, r"started \+4\.00 deg"),
                                                   ("model_initial_error_deg", 20.0, "settling run started 20.00")])
def test_bench_fails_a_two_run_start_off_its_step(monkeypatch, tmp_path, name, value, message):
    two_run_bench(monkeypatch, tmp_path, step_run_figures() | {name: value})
    with pytest.raises(SystemExit, match=message):
        loop.main()
