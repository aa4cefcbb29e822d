import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import flow  # noqa: E402
import logic_power  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# corner reports

def test_slow_report_gives_setup_slack_in_ns():
    assert flow.parse_slow(text("report_slow.txt")) == pytest.approx(-0.5998, abs=1e-9)


def test_fast_report_gives_hold_slack_in_ns():
    assert flow.parse_fast(text("report_fast.txt")) == pytest.approx(0.0172, abs=1e-9)


def test_typical_report_gives_total_power_in_mw():
    assert flow.parse_typical(text("report_typical.txt")) == pytest.approx(1.378519, rel=1e-6)


def test_report_cut_before_its_end_fails():
    for parse, name in ((flow.parse_slow, "report_slow.txt"), (flow.parse_fast, "report_fast.txt"),
                        (flow.parse_typical, "report_typical.txt")):
        with pytest.raises(FlowError, match="before its end"):
            parse(text(name).replace(flow.END_MARK, ""))
        with pytest.raises(FlowError):
            parse("")


def test_missing_or_repeated_figure_fails():
    slow = text("report_slow.txt")
    with pytest.raises(FlowError, match="0 lines 'setup_slack_ns"):
        flow.parse_slow(slow.replace("setup_slack_ns", "setup_slack"))
    with pytest.raises(FlowError, match="2 lines 'hold_slack_ns"):
        flow.parse_fast(text("report_fast.txt").replace("hold_slack_ns = 0.0172", "hold_slack_ns = 0.0172\n"
                                                        "hold_slack_ns = -0.0100"))


def test_garbled_figure_fails():
    slow = text("report_slow.txt")
    with pytest.raises(FlowError, match="unparsed"):
        flow.parse_slow(slow.replace("setup_slack_ns = -0.5998", "setup_slack_ns = -0.5998 ps"))
    with pytest.raises(FlowError, match="unparsed"):
        flow.parse_slow(slow.replace("setup_slack_ns = -0.5998", "setup_slack_ns = INF"))
    with pytest.raises(FlowError, match="unparsed"):
        flow.parse_fast(text("report_fast.txt").replace("hold_slack_ns = 0.0172", "hold_slack_ns = 0.0172e"))


def test_slack_of_an_untimed_design_fails():
    with pytest.raises(FlowError, match="no path was timed"):
        flow.parse_fast(text("report_fast.txt").replace("0.0172", "1e+27"))
    with pytest.raises(FlowError, match="no path was timed"):
        flow.parse_slow(text("report_slow.txt").replace("-0.5998", "-1e+27"))


def test_garbled_power_table_fails():
    typical = text("report_typical.txt")
    with pytest.raises(FlowError, match="unparsed line"):
        flow.parse_typical(typical.replace("Clock                9.862689e-05", "Clock                9.86e-05 x"))
    with pytest.raises(FlowError, match="no total"):
        flow.parse_typical("\n".join(line for line in typical.splitlines() if not line.startswith("Total")))


# the router's report

def test_route_report_counts_each_marker(tmp_path):
    assert flow.route_violations(CASES / "route_drc.rpt") == 3
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert flow.route_violations(empty) == 0


def test_garbled_or_missing_route_report_fails(tmp_path):
    garbled = tmp_path / "5_route_drc.rpt"
    garbled.write_text(text("route_drc.rpt").replace("violation type: Short", "violations: Short"))
    with pytest.raises(FlowError, match="unparsed line"):
        flow.route_violations(garbled)
    with pytest.raises(OSError):
        flow.route_violations(tmp_path / "none.rpt")


# library lists and the estimate's inputs

def test_library_lists_are_read_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "libraries.txt"
    path.write_text("SLOW_LIB_FILES: /a/ss_one.lib /a/ss_two.lib.gz\nFAST_LIB_FILES: /a/ff.lib\n"
                    "TC_NLDM_LIB_FILES: /a/tt.lib\n")
    lists = flow.library_lists(path)
    assert lists["SLOW_LIB_FILES"] == ["/a/ss_one.lib", "/a/ss_two.lib.gz"]
    assert lists["TC_NLDM_LIB_FILES"] == ["/a/tt.lib"]
    path.write_text("SLOW_LIB_FILES: /a/ss.lib\nFAST_LIB_FILES:\nTC_NLDM_LIB_FILES: /a/tt.lib\n")
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        flow.library_lists(path)
    with pytest.raises(OSError):
        flow.library_lists(tmp_path / "none.txt")


def test_input_bits_leave_out_clock_and_reset(tmp_path):
    assert flow.input_bits(CASES / "netlist_ports.v") == ["reg_addr[3]", "reg_addr[2]", "reg_addr[1]",
                                                          "reg_addr[0]", "reg_we", "early"]
    empty = tmp_path / "empty.v"
    empty.write_text("module strobe_ctrl(clk);\n  input clk;\nendmodule\n")
    with pytest.raises(FlowError, match="no input ports"):
        flow.input_bits(empty)


def test_activity_table_holds_the_bench_rate_and_reset_high(tmp_path):
    path = tmp_path / "activity.txt"
    flow.activity_table(path, ["reg_we", "early"])
    activity = logic_power.read_activity(path)
    assert activity.per_cycle("clk") == pytest.approx((2.0, 0.5))
    assert activity.per_cycle("rst_n") == pytest.approx((0.0, 1.0))
    assert activity.per_cycle("reg_we") == pytest.approx((flow.ACTIVITY, flow.DUTY))
    assert activity.per_cycle("early") == pytest.approx((0.1, 0.5))
    assert sorted(activity.ports) == ["clk", "early", "reg_we", "rst_n"]


# the bench

@pytest.mark.parametrize("script", ["exit 3\n", "mkdir -p build/flow\n"])
def test_failed_or_empty_flow_prints_no_figure(tmp_path, monkeypatch, capsys, script):
    run = tmp_path / "run.sh"
    run.write_text(script)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "RUN", run)
    monkeypatch.setattr(flow, "WORK", tmp_path / "build" / "flow")
    monkeypatch.setattr(sys, "argv", ["flow.py"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as failure:
        flow.main()
    assert failure.value.code not in (0, None)
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == ["cpu_seconds"]
