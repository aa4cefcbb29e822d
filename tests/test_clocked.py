import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import clocked  # noqa: E402
import corner  # noqa: E402
import stand_in as stand_in_parts  # noqa: E402

WINDOW = ["window_early_ps", "window_late_ps", "window_width_ps", "window_centre_ps"]


def test_figures_of_a_known_log():
    log = "sweep: offset -20 ps early 1 late 0\nwindow_early_ps = -4.45\nwindow_late_ps = 4.5\n" \
          "window_width_ps = 8.95\nwindow_centre_ps = 0.025\nclocked bench done\n"
    found, problems = clocked.check(log, 0, WINDOW)
    assert problems == []
    assert found["window_early_ps"] == pytest.approx(-4.45)
    assert found["window_width_ps"] == pytest.approx(8.95)


def test_garbled_or_failed_logs_fail():
    good = "window_early_ps = -4.45\nwindow_late_ps = 4.5\nwindow_width_ps = 8.95\nwindow_centre_ps = 0.025\n" \
           "clocked bench done\n"
    assert clocked.check(good, 1, WINDOW)[1]
    assert clocked.check(good.replace("8.95", "abc"), 0, WINDOW)[1] == ["figure window_width_ps missing"]
    assert clocked.check(good.replace("8.95", "nan"), 0, WINDOW)[1] == ["figure window_width_ps is nan"]
    assert clocked.check("error: ref or end edge missing\n" + good, 0, WINDOW)[1]
    assert clocked.check("", 0, WINDOW)[1]


def test_a_log_without_the_end_marker_fails():
    cut = "window_early_ps = -4.45\nwindow_late_ps = 4.5\nwindow_width_ps = 8.95\nwindow_centre_ps = 0.025\n"
    message = "ngspice stopped before the end of the deck, no 'clocked bench done' in its output"
    assert clocked.check(cut, 0, WINDOW)[1] == [message]
    assert clocked.check(cut + 'Error on line 140: echo "clocked bench done"\n', 0, WINDOW)[1][-1] == message


@pytest.mark.parametrize("name", sorted(clocked.BENCHES))
def test_every_clocked_deck_ends_with_the_marker(name):
    deck = (ROOT / "benches" / "block" / clocked.BENCHES[name][0]).read_text()
    control = deck.split("\n.control\n", 1)[1].split("\n.endc\n", 1)[0]
    assert control.splitlines()[-1] == 'echo "clocked bench done"'


# a stand-in window with known, unequal edges replaces the transistor one, and the deck's own sweep and
# bisection must find them through its converter stand-ins
STAND_IN = """.subckt phase_window ref refb end early late vdd vss
bearly early vss v = {{offset < {early}p ? vdd : 0}}
blate late vss v = {{offset > {late}p ? vdd : 0}}
.ends
"""


def clocked_run(tmp_path, deck_name, block, stand_in, expected):
    """Runs a copy of a clocked deck with the named block replaced by a stand-in and checks its log."""
    deck = (ROOT / "benches" / "block" / deck_name).read_text()
    deck, hits = re.subn(rf"^\.include \S*/{block}\.sp$", "", deck, flags=re.M)
    assert hits == 1
    assert "\nvdd vdd 0 {vdd}\n" in deck
    deck = deck.replace("\nvdd vdd 0 {vdd}\n", "\n" + stand_in + "vdd vdd 0 {vdd}\n")
    source = tmp_path / deck_name
    source.write_text(deck.replace("../../analog/", f"{ROOT}/analog/"))
    (tmp_path / "deck.sp").write_text(clocked.compose(source, corner.header("tt")))
    corner.spiceinit(tmp_path)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)),
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (tmp_path / "run.log").write_text(run.stdout)
    return clocked.check(run.stdout, run.returncode, expected)


def window_run(tmp_path, early, late):
    return clocked_run(tmp_path, "clocked_window.sp", "phase_window", STAND_IN.format(early=early, late=late), WINDOW)


def test_window_deck_finds_known_edges(tmp_path):
    found, problems = window_run(tmp_path, -5.3, 7.1)
    assert problems == []
    assert found["window_early_ps"] == pytest.approx(-5.3, abs=0.15)
    assert found["window_late_ps"] == pytest.approx(7.1, abs=0.15)
    assert found["window_width_ps"] == pytest.approx(12.4, abs=0.3)
    assert found["window_centre_ps"] == pytest.approx(0.9, abs=0.15)


# window delay: a stand-in with a rising delay shorter than its falling one, which the real cell does not have

def window_delay_run(tmp_path, rise, fall):
    stand_in = (".subckt window_delay in out vdd vss\n" + stand_in_parts.sense("in", "in", "sensed")
                + stand_in_parts.delay("late", "sensed", "late", rise, fall) + "bout out vss v = v(vdd)*v(late)\n"
                + ".ends\n")
    return clocked_run(tmp_path, "clocked_window_delay.sp", "window_delay", stand_in,
                       clocked.BENCHES["window_delay"][1])


def test_window_delay_deck_finds_known_delays(tmp_path):
    found, problems = window_delay_run(tmp_path, 6.0e-12, 9.5e-12)
    assert problems == []
    assert found["w_rise_ps"] == pytest.approx(6.0, abs=0.1)
    assert found["w_fall_ps"] == pytest.approx(9.5, abs=0.1)


def test_window_delay_deck_fails_on_a_stuck_output(tmp_path):
    stand_in = ".subckt window_delay in out vdd vss\nbout out vss v = 0\n.ends\n"
    found, problems = clocked_run(tmp_path, "clocked_window_delay.sp", "window_delay", stand_in,
                                  clocked.BENCHES["window_delay"][1])
    assert "error: window delay edges missing" in problems
    assert "w_rise_ps" not in found and "w_fall_ps" not in found


# divider: a pulse of set ratio and duty for each clock and start state, and a set supply current for each
# clock. the nodes that the deck's start states name are kept as loose nodes.

STATE_NODES = "".join(f"r{node} {node} vss 1meg\n" for node in ("qb1", "a1", "b1", "clk2", "qb2", "a2", "b2", "ob"))
DIVIDER = """.subckt tspc_div4 clk out vdd vss
{nodes}.param ratio = {ratio}
.param duty = {duty}
vcount count vss pulse(0 1 150p 10p 10p {{duty/100*ratio*tin-10p}} {{ratio*tin}})
bout out vss v = v(vdd)*v(count)
isupply vdd vss {{tin < 400p ? {fast_current} : {slow_current}}}
.ends
"""


def table(values):
    """A parameter expression that takes values[(fast, state1, state2)] for the run's clock and start state."""
    terms = [f"(tin {'<' if fast else '>'} 400p)*(state1 == {state1})*(state2 == {state2})*{value}"
             for (fast, state1, state2), value in values.items()]
    return "{" + " + ".join(terms) + "}"


def divider_run(tmp_path, duty, ratio=None, currents=(30e-6, 17e-6)):
    ratio = ratio or {}
    ratios = {key: ratio.get(key, 4) for key in duty}
    stand_in = DIVIDER.format(nodes=STATE_NODES, ratio=table(ratios), duty=table(duty), fast_current=currents[0],
                              slow_current=currents[1])
    return clocked_run(tmp_path, "clocked_div4.sp", "tspc_div4", stand_in, clocked.BENCHES["div4"][1])


def states(*values):
    """Runs in the deck's order: 3.2 then 1.6 GHz, start states 00, 01, 10, 11."""
    keys = [(fast, state1, state2) for fast in (1, 0) for state1 in (0, 1) for state2 in (0, 1)]
    return dict(zip(keys, values))


@pytest.mark.parametrize("duty", [states(47, 56, 49, 51, 45, 43, 48, 52), states(53, 43, 50, 49, 46, 56, 51, 48)],
                         ids=["widest first", "narrowest first"])
def test_divider_deck_finds_known_duty_and_power(tmp_path, duty):
    found, problems = divider_run(tmp_path, duty)
    assert problems == []
    assert found["division_runs"] == 8
    assert found["division_failures"] == 0
    assert found["duty_low_pct"] == pytest.approx(43, abs=0.1)
    assert found["duty_high_pct"] == pytest.approx(56, abs=0.1)
    assert found["power_3g2_uw"] == pytest.approx(21.0, rel=0.01)
    assert found["power_1g6_uw"] == pytest.approx(11.9, rel=0.01)


def test_divider_deck_counts_a_wrong_ratio(tmp_path):
    duty = states(*[50] * 8)
    found, problems = divider_run(tmp_path, duty, ratio={(0, 1, 0): 3, (1, 0, 1): 5})
    assert problems == []
    assert found["division_runs"] == 8
    assert found["division_failures"] == 2


def test_divider_deck_fails_on_a_stuck_output(tmp_path):
    stand_in = ".subckt tspc_div4 clk out vdd vss\n" + STATE_NODES + "bout out vss v = 0\n.ends\n"
    found, problems = clocked_run(tmp_path, "clocked_div4.sp", "tspc_div4", stand_in, clocked.BENCHES["div4"][1])
    assert any(problem.startswith("error: divider output edges missing") for problem in problems)
    assert not set(clocked.BENCHES["div4"][1]) & set(found)


# flop: a latch open for a set window from the clock's rising edge, on data with set rising and falling delays,
# and a q with set rising and falling delays and held levels a set droop inside the rails. its setup against the
# deck's 10% push-out is the data delay less a tenth of clock-to-q, and its hold is the window less the data delay.

def flop_stand_in(data_rise, data_fall, q_rise, q_fall, window, droop_high, droop_low):
    sense, delay = stand_in_parts.sense, stand_in_parts.delay
    return (".subckt retime_flop d clk q vdd vss\n"
            + sense("data", "d", "data") + delay("datalate", "data", "datalate", data_rise, data_fall)
            + sense("clock", "clk", "clock") + delay("shut", "clock", "shut", window, window)
            + "blatch vss latch i = (5m*max(v(clock)-v(shut), 0) + 1e-15)*(v(datalate)-v(latch))\nclatch latch vss 1f\n"
            + sense("held", "latch", "held", "0.5") + delay("qlate", "held", "qlate", q_rise, q_fall)
            + f"bq q vss v = {droop_low} + (v(vdd)-{droop_high + droop_low})*v(qlate)\n.ends\n")


FLOP_CASES = {
    "rising slower": dict(data_rise=10e-12, data_fall=6e-12, q_rise=20e-12, q_fall=16e-12, droop_high=0.012,
                          droop_low=0.005),
    "falling slower": dict(data_rise=6e-12, data_fall=10e-12, q_rise=16e-12, q_fall=20e-12, droop_high=0.005,
                           droop_low=0.012),
}


@pytest.mark.parametrize("case", FLOP_CASES, ids=list(FLOP_CASES))
def test_flop_deck_finds_known_timing(tmp_path, case):
    flop = FLOP_CASES[case]
    found, problems = clocked_run(tmp_path, "clocked_flop.sp", "retime_flop", flop_stand_in(window=25e-12, **flop),
                                  clocked.BENCHES["flop"][1])
    assert problems == []
    ps = {name: value * 1e12 for name, value in flop.items() if not name.startswith("droop")}
    setup_rise = ps["data_rise"] - 0.1 * ps["q_rise"]
    setup_fall = ps["data_fall"] - 0.1 * ps["q_fall"]
    assert found["clk_to_q_rise_ps"] == pytest.approx(ps["q_rise"], abs=0.1)
    assert found["clk_to_q_fall_ps"] == pytest.approx(ps["q_fall"], abs=0.1)
    assert found["clk_to_q_ps"] == pytest.approx(20, abs=0.1)

    # the latch's lag behind late data (about 0.3 ps) and the bisection's 0.2 ps step, which reports the passing
    # end, put the setup up to 0.8 ps above the ideal figure, and the lines' sampling adds a little either way
    assert found["setup_rise_ps"] == pytest.approx(setup_rise + 0.4, abs=0.4)
    assert found["setup_fall_ps"] == pytest.approx(setup_fall + 0.4, abs=0.4)
    assert found["setup_ps"] == pytest.approx(8.0 + 0.4, abs=0.4)
    assert found["hold_rise_ps"] == pytest.approx(25 - ps["data_rise"], abs=0.3)
    assert found["hold_fall_ps"] == pytest.approx(25 - ps["data_fall"], abs=0.3)
    assert found["hold_ps"] == pytest.approx(19, abs=0.3)
    assert found["clk_to_q_800m_ps"] == pytest.approx(20, abs=0.1)
    assert found["q_droop_800m_mv"] == pytest.approx(12, abs=0.2)


def test_flop_deck_fails_on_a_stuck_output(tmp_path):
    stand_in = ".subckt retime_flop d clk q vdd vss\nbq q vss v = 0\n.ends\n"
    found, problems = clocked_run(tmp_path, "clocked_flop.sp", "retime_flop", stand_in, clocked.BENCHES["flop"][1])
    assert "error: no clock-to-q in direction 1" in problems
    assert not set(clocked.BENCHES["flop"][1]) & set(found)
