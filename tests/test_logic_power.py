import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic_power  # noqa: E402
from logic_power import PowerError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "power"
WRAPPER = ROOT / "benches" / "cosim" / "strobe_loop.sv"
NETLIST = ROOT / "build" / "rtl" / "strobe_ctrl.netlist.v"
LIBRARIES = ROOT / "build" / "rtl" / "lib"

PORTS = {"clk": 1, "rst_n": 1, "reg_addr": 4, "reg_wdata": 8, "reg_we": 1, "reg_rdata": 8, "early": 1, "late": 1,
         "rc_done": 1, "band_therm": 5, "trim": 5, "force_slow": 1, "force_fast": 1, "rc_start": 1, "odd_sel": 3,
         "even_sel": 3, "weight": 8, "lock": 1, "lock_lost": 1, "cal_fail": 1}


def bits(name, width):
    return [name] if width == 1 else [f"{name}[{i}]" for i in range(width - 1, -1, -1)]


def table(path, cycles, rates, period_ps=1250.0, skip=()):
    """A wrapper table: the clock at two toggles a cycle, every other bit at rates[name] = (per cycle, duty)."""
    time_ps = cycles * period_ps
    rows = [f"cycles {cycles}", f"time_ps {time_ps:.3f}", "port toggles high_ps", f"clk {2 * cycles} {time_ps / 2:.3f}"]
    for name, width in PORTS.items():
        for bit in bits(name, width):
            if bit == "clk" or bit in skip:
                continue
            toggles, duty = rates.get(bit, rates.get(name, (0.0, 0.0)))
            rows.append(f"{bit} {round(toggles * cycles)} {duty * time_ps:.3f}")
    path.write_text("\n".join(rows + ["end"]) + "\n")
    return path


# report parser

def test_report_total_and_groups_are_read_in_watts():
    total, groups = logic_power.parse_report((CASES / "report_ok.txt").read_text())
    assert total == pytest.approx(1.23002e-3, rel=1e-9)
    assert groups["Sequential"] == pytest.approx(2.5001e-4, rel=1e-9)
    assert groups["Combinational"] == pytest.approx(9.8001e-4, rel=1e-9)
    assert groups["Clock"] == 0.0


def test_garbled_report_fails():
    with pytest.raises(PowerError, match="unparsed line"):
        logic_power.parse_report((CASES / "report_garbled.txt").read_text())


def test_report_without_total_fails():
    with pytest.raises(PowerError, match="no total"):
        logic_power.parse_report((CASES / "report_no_total.txt").read_text())


def test_report_whose_total_disagrees_with_its_parts_fails():
    text = (CASES / "report_ok.txt").read_text()
    with pytest.raises(PowerError, match="add up"):
        logic_power.parse_report(text.replace("1.230020e-03 100.0%", "1.230020e-04 100.0%"))
    with pytest.raises(PowerError, match="groups"):
        logic_power.parse_report(text.replace("9.800100e-04  79.7%", "9.800100e-05  79.7%"))


def test_report_without_watts_or_table_fails():
    text = (CASES / "report_ok.txt").read_text()
    with pytest.raises(PowerError, match="Watts"):
        logic_power.parse_report(text.replace("(Watts)", "(mW)"))
    with pytest.raises(PowerError, match="0 power tables"):
        logic_power.parse_report("")


# activity table

def test_activity_is_read_per_cycle_with_its_duty():
    activity = logic_power.read_activity(CASES / "activity_known.txt")
    assert (activity.cycles, activity.time_ps) == (10, 12500.0)
    assert activity.per_cycle("early") == pytest.approx((0.5, 0.2))
    assert activity.per_cycle("late") == pytest.approx((0.3, 0.8))
    assert activity.per_cycle("clk") == pytest.approx((2.0, 0.5))
    with pytest.raises(PowerError, match="no activity"):
        activity.per_cycle("rc_done")


@pytest.mark.parametrize("case, message", [("activity_cut.txt", "no end line"), ("activity_garbled.txt", "unparsed"),
                                           ("missing.txt", "cannot read")])
def test_bad_activity_table_fails(case, message):
    with pytest.raises(PowerError, match=message):
        logic_power.read_activity(CASES / case)


def test_activity_table_with_a_wrong_clock_count_or_a_repeated_row_fails(tmp_path):
    text = (CASES / "activity_known.txt").read_text()
    (tmp_path / "half.txt").write_text(text.replace("clk 20 ", "clk 10 "))
    with pytest.raises(PowerError, match="clock toggles"):
        logic_power.read_activity(tmp_path / "half.txt")
    (tmp_path / "twice.txt").write_text(text.replace("early 5 2500.000\n", "early 5 2500.000\nearly 5 2500.000\n"))
    with pytest.raises(PowerError, match="twice"):
        logic_power.read_activity(tmp_path / "twice.txt")
    (tmp_path / "long.txt").write_text(text.replace("late 3 10000.000", "late 3 13000.000"))
    with pytest.raises(PowerError, match="out of range"):
        logic_power.read_activity(tmp_path / "long.txt")


def test_script_sets_activity_then_duty_and_the_clock_period():
    activity = logic_power.read_activity(CASES / "activity_known.txt")
    script = logic_power.power_script(Path("n.v"), [Path("a.lib")], activity, period_ps=2500.0)
    assert "  {early} {0.5 0.2}" in script.splitlines()
    assert "  {late} {0.3 0.8}" in script.splitlines()
    assert "create_clock -name clk -period 2500 [get_ports clk]" in script
    assert "set_power_activity -input_ports $port -activity $toggles -duty $duty" in script


# the wrapper's table in Icarus alone

def test_wrapper_counts_toggles_and_high_time(tmp_path):
    listed = (ROOT / "rtl" / "strobe_ctrl.f").read_text().splitlines()
    sources = [ROOT / line.strip() for line in listed if line.strip()]
    build = subprocess.run(["iverilog", "-g2012", "-s", "activity_bench", "-o", str(tmp_path / "bench.vvp"),
                            *map(str, sources), str(WRAPPER), str(CASES / "activity_bench.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and not (tmp_path / "activity.txt").exists()
    run = subprocess.run(["vvp", "-n", "bench.vvp", "+activity+activity.txt"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    # forty rising edges, the last at 49375 ps; early high one cycle in four, late high throughout
    activity = logic_power.read_activity(tmp_path / "activity.txt")
    assert (activity.cycles, activity.time_ps) == (40, 49375.0)
    assert len(activity.ports) == sum(PORTS.values())
    assert activity.ports["early"] == (18, 11250.0)
    assert activity.ports["late"] == (0, 49375.0)
    assert activity.ports["rc_done"] == (0, 0.0)
    assert activity.ports["rst_n"] == (1, 48125.0)
    # the wrapper presets the registers, so the register port stays idle
    assert activity.ports["reg_we"] == (0, 0.0)
    assert activity.ports["clk"][1] == 24375.0


# OpenSTA on the synthesised netlist, which make test builds first with rtl-synth

@pytest.fixture(scope="module")
def synthesised():
    if not NETLIST.is_file() or not list(LIBRARIES.glob("*.lib")):
        pytest.fail(f"no synthesised logic in {NETLIST.parent}: run make rtl-synth first")
    return NETLIST, LIBRARIES


def test_logic_power_rises_with_activity_and_clock(synthesised, tmp_path):
    netlist, libraries = synthesised
    idle = table(tmp_path / "idle.txt", 100, {"rst_n": (0.0, 1.0)})
    busy = table(tmp_path / "busy.txt", 100, {"rst_n": (0.0, 1.0), "early": (0.4, 0.3), "late": (0.4, 0.3),
                                                "reg_wdata": (0.2, 0.5), "reg_addr": (0.2, 0.5),
                                                "reg_we": (0.2, 0.2)})
    idle_mw = logic_power.logic_power_mw(netlist, libraries, idle)
    busy_mw = logic_power.logic_power_mw(netlist, libraries, busy)
    assert 0.01 < idle_mw < busy_mw < 5.0

    # the same activity per cycle at half the clock takes half the dynamic power, and leakage is small
    slow_mw = logic_power.logic_power_mw(netlist, libraries, busy, period_ps=2500.0)
    assert busy_mw / slow_mw == pytest.approx(2.0, rel=0.05)


def test_missing_input_port_or_broken_netlist_fails(synthesised, tmp_path):
    netlist, libraries = synthesised
    short = table(tmp_path / "short.txt", 100, {"rst_n": (0.0, 1.0)}, skip=("reg_we",))
    with pytest.raises(PowerError, match="no activity for the input port reg_we"):
        logic_power.logic_power_mw(netlist, libraries, short)
    broken = tmp_path / "broken.v"
    broken.write_text("module strobe_ctrl(clk;\nendmodule\n")
    with pytest.raises(PowerError, match="OpenSTA failed"):
        logic_power.logic_power_mw(broken, libraries, table(tmp_path / "idle.txt", 100, {}))


def test_cli_prints_the_figure_or_exits_non_zero(synthesised, tmp_path, capsys):
    netlist, libraries = synthesised
    activity = table(tmp_path / "idle.txt", 100, {"rst_n": (0.0, 1.0)})
    assert logic_power.main(["--netlist", str(netlist), "--lib", str(libraries), "--activity", str(activity)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("logic_power_mw = ") and float(line.split()[-1]) > 0 for line in lines)
    assert logic_power.main(["--netlist", str(netlist), "--lib", str(libraries),
                             "--activity", str(CASES / "activity_cut.txt")]) == 1
