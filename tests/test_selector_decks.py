import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "benches" / "block"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import corner  # noqa: E402
from stand_in import delay, sense, settle  # noqa: E402

PERIOD = 312.5e-12
LSB_PS = 312.5 / 128
LN2 = math.log(2)
LN9 = math.log(9)


def run_deck(tmp_path, name, stand_ins, replaced=(), edit=None, chain=None, source=None):
    """Runs a copy of a selector deck at tt with the named leaves' files dropped, the stand-ins included and the
    stand-in source in place of selector_source."""
    deck = (BLOCK / name).read_text()
    for leaf in replaced:
        deck, hits = re.subn(rf"^\.include \.\./\.\./analog/{leaf}\.sp\n", "", deck, flags=re.M)
        assert hits == 1, leaf
    deck, hits = re.subn(r"^\.include header\.spice\n", ".include header.spice\n.include stand_in.sp\n", deck,
                         flags=re.M)
    assert hits == 1
    deck = edit(deck) if edit else deck
    (tmp_path / name).write_text(deck.replace("../../analog/", f"{ROOT}/analog/"))
    (tmp_path / "stand_in.sp").write_text(stand_ins)
    (tmp_path / "selector_source.sp").write_text(source or source_stand_in())
    (tmp_path / "selector_chain.sp").write_text(chain or (BLOCK / "selector_chain.sp").read_text())
    (tmp_path / "header.spice").write_text(corner.header("tt"))
    corner.spiceinit(tmp_path)
    run = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)),
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (tmp_path / "run.log").write_text(run.stdout)
    return run.returncode, [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("result ")]


def figure(results, name, prefix=()):
    """The number after name on the one result line that starts with prefix and holds name."""
    found = [tokens[tokens.index(name) + 1] for tokens in results
             if tuple(tokens[:len(prefix)]) == tuple(prefix) and name in tokens[len(prefix):]]
    assert len(found) == 1, (name, prefix, found)
    return float(found[0])


# stand-ins

SOURCE_HIGH, SOURCE_SWING, SOURCE_TAU = 0.65, 0.3, 8e-12
SOURCE_SKEW = -1e-12


def source_stand_in():
    """Taps whose high half is 1 ps short, with one-pole edges between set levels."""
    return (".subckt selector_source clock clockb outp outn vdd vss\n" + sense("sensed", "clock", "sensed", "v(clockb)")
            + delay("late", "sensed", "late", 2e-12 - SOURCE_SKEW, 2e-12) + settle("edge", "late", "edge", SOURCE_TAU)
            + f"boutp outp vss v = {SOURCE_HIGH}-{SOURCE_SWING}*(1-v(edge))\n"
            + f"boutn outn vss v = {SOURCE_HIGH}-{SOURCE_SWING}*v(edge)\n.ends\n")


def buffer_stand_in(rise, fall, tau, current):
    """A converter whose rising and falling delays differ, with a one-pole edge to the rails."""
    return (".subckt cml_to_cmos inp inn out outb vdd vss\n" + sense("in", "inp", "in", "v(inn)")
            + delay("late", "in", "late", rise, fall) + settle("edge", "late", "edge", tau)
            + "bout out vss v = v(vdd)*v(edge)\nboutb outb vss v = v(vdd)*(1-v(edge))\n"
            + f"isupply vdd vss {current:.6g}\n.ends\n")


# cml_to_cmos deck

def test_converter_deck_finds_known_figures(tmp_path):
    rise, fall, tau, current = 7e-12, 4e-12, 5e-12, 120e-6
    code, results = run_deck(tmp_path, "selector_cml_to_cmos.sp",
                             buffer_stand_in(rise, fall, tau, current), ["cml_to_cmos"])
    assert code == 0
    input_duty = 100 * (PERIOD / 2 + SOURCE_SKEW) / PERIOD
    assert figure(results, "input_duty_pct") == pytest.approx(input_duty, abs=0.02)
    assert figure(results, "duty_pct") == pytest.approx(input_duty + 100 * (fall - rise) / PERIOD, abs=0.02)
    assert figure(results, "delay_ps") == pytest.approx((rise + LN2 * tau) * 1e12, abs=0.1)
    assert figure(results, "power_mw") == pytest.approx(current * 0.7e3, rel=0.01)
    assert figure(results, "input_high") == pytest.approx(SOURCE_HIGH, abs=1e-3)
    assert figure(results, "input_swing") == pytest.approx(SOURCE_SWING, abs=1e-3)
    assert figure(results, "input_edge_ps") == pytest.approx(LN9 * SOURCE_TAU * 1e12, abs=0.1)
    assert figure(results, "output_edge_ps") == pytest.approx(LN9 * tau * 1e12, abs=0.1)
    assert figure(results, "end_ns") == pytest.approx(7.5)


def test_converter_deck_fails_on_a_stuck_output(tmp_path):
    stuck = ".subckt cml_to_cmos inp inn out outb vdd vss\nbout out vss v = 0\nboutb outb vss v = v(vdd)\n.ends\n"
    code, results = run_deck(tmp_path, "selector_cml_to_cmos.sp", stuck, ["cml_to_cmos"])
    assert code != 0
    assert results and results[0][0] == "measure_failed"
    assert not any("duty_pct" in tokens for tokens in results)


# mux2 deck

MUX_HIGH, MUX_SWING, MUX_TAU = 0.62, 0.28, 6e-12


def mux2_stand_in(delay_a, delay_b, feed_a, feed_b, current):
    """A mux2 with its own delay for each input and a set square feed-through of the idle input, feed_a and
    feed_b volts peak to peak on the differential output."""
    return (".subckt mux2_stand_in ap an bp bn sel selb outp outn vdd vss\n"
            + sense("a", "ap", "a", "v(an)") + sense("b", "bp", "b", "v(bn)") + sense("sel", "sel", "picka", "v(selb)")
            + delay("latea", "a", "latea", delay_a, delay_a) + delay("lateb", "b", "lateb", delay_b, delay_b)
            + "bpicked picked vss v = v(picka)*v(latea)+(1-v(picka))*v(lateb)\n"
            + settle("edge", "picked", "edge", MUX_TAU)
            + f"bfeed feed vss v = (1-v(picka))*{feed_a / 2}*(2*v(a)-1)+v(picka)*{feed_b / 2}*(2*v(b)-1)\n"
            + f"boutp outp vss v = {MUX_HIGH}-{MUX_SWING}*(1-v(edge))+v(feed)/2\n"
            + f"boutn outn vss v = {MUX_HIGH}-{MUX_SWING}*v(edge)-v(feed)/2\n"
            + f"isupply vdd vss {current:.6g}\n.ends\n")


def dut_stand_in(deck):
    """The deck with its mux2 under test, and not the next stage, taken from mux2_stand_in."""
    deck, hits = re.subn(r"^(xdut .*) mux2$", r"\1 mux2_stand_in", deck, flags=re.M)
    assert hits == 1
    return deck


def mux2_run(tmp_path, stand_in):
    return run_deck(tmp_path, "selector_mux2.sp", stand_in, edit=dut_stand_in)


def test_mux2_deck_finds_known_figures(tmp_path):
    delay_a, delay_b, feed_a, feed_b, current = 6e-12, 11e-12, 3e-3, 6e-3, 150e-6
    code, results = mux2_run(tmp_path, mux2_stand_in(delay_a, delay_b, feed_a, feed_b, current))
    assert code == 0

    # b is low through a's rising edge and a is high through b's, so the idle input's feed-through moves each
    # crossing
    crossing_a = 0.5 + feed_b / 4 / MUX_SWING
    crossing_b = 0.5 - feed_a / 4 / MUX_SWING
    delay_a -= MUX_TAU * math.log(1 - crossing_a)
    delay_b -= MUX_TAU * math.log(1 - crossing_b)
    assert figure(results, "delay_a_ps") == pytest.approx(delay_a * 1e12, abs=0.06)
    assert figure(results, "delay_b_ps") == pytest.approx(delay_b * 1e12, abs=0.06)

    # with a selected, the running b input's feed-through rides on the output
    assert figure(results, "output_high") == pytest.approx(MUX_HIGH + feed_b / 4, abs=1e-3)
    assert figure(results, "output_swing") == pytest.approx(MUX_SWING + feed_b / 2, abs=1e-3)

    # the deck takes its 10 and 90% levels from the output's extremes, which the feed-through widens
    swing = MUX_SWING + feed_b / 2
    edge = MUX_TAU * math.log((1 - 0.1 * swing / MUX_SWING) / (1 - 0.9 * swing / MUX_SWING))
    assert figure(results, "edge_ps") == pytest.approx(edge * 1e12, abs=0.1)
    assert figure(results, "power_mw") == pytest.approx(current * 0.7e3, rel=0.01)
    assert figure(results, "feed_a_mvpp") == pytest.approx(feed_a * 1e3, abs=0.05)
    assert figure(results, "feed_b_mvpp") == pytest.approx(feed_b * 1e3, abs=0.05)
    assert figure(results, "offset_v", ("feed_a_mvpp",)) == pytest.approx(-MUX_SWING + feed_a / 2, abs=1e-3)
    assert figure(results, "offset_v", ("feed_b_mvpp",)) == pytest.approx(-MUX_SWING + feed_b / 2, abs=1e-3)


def test_mux2_deck_fails_on_a_stuck_output(tmp_path):
    stuck = ".subckt mux2_stand_in ap an bp bn sel selb outp outn vdd vss\nboutp outp vss v = 0.5\n" \
            "boutn outn vss v = 0.6\n.ends\n"
    code, results = mux2_run(tmp_path, stuck)
    assert code != 0
    assert results == [["measure_failed", "tin", "tout"]]


# input capacitance decks: capacitors switched in by the select, the weights or the input's own level

def switch(name, node, control, threshold):
    """A 1 S path from node to vss while v(control) is above threshold, which the ac analysis keeps from the
    operating point."""
    return f"b{name} {node} vss i = v({node})*(1e-12+0.5+0.5*tanh((v({control})-({threshold}))/10m))\n"


def mux2_cin_stand_in(base_a, selected_a, driven_a, base_b, selected_b):
    return (".subckt mux2_stand_in ap an bp bn sel selb outp outn vdd vss\n"
            + f"ca ap vss {base_a:.6g}\ncasel ap asel {selected_a:.6g}\n" + switch("asel", "asel", "sel", "v(vdd)/2")
            + f"cadriven ap adriven {driven_a:.6g}\n" + switch("adriven", "adriven", "ap", "v(an)+0.1")
            + f"cb bp vss {base_b:.6g}\ncbsel bp bsel {selected_b:.6g}\n" + switch("bsel", "bsel", "selb", "v(vdd)/2")
            + "boutp outp vss v = v(vdd)-0.1\nboutn outn vss v = v(vdd)-0.2\n.ends\n")


def test_mux2_input_deck_finds_known_capacitance(tmp_path):
    stand_in = mux2_cin_stand_in(0.25e-15, 0.05e-15, 0.12e-15, 0.20e-15, 0.07e-15)
    code, results = run_deck(tmp_path, "selector_mux2_cin.sp", stand_in, edit=dut_stand_in)
    assert code == 0
    expected = {"input_a_balanced_sel1_cin_ff": 0.30, "input_a_balanced_sel0_cin_ff": 0.25,
                "input_a_high_sel1_cin_ff": 0.42, "input_a_high_sel0_cin_ff": 0.37,
                "input_b_balanced_sel1_cin_ff": 0.20, "input_b_balanced_sel0_cin_ff": 0.27}
    assert {tokens[0]: float(tokens[1]) for tokens in results} == pytest.approx(expected, abs=1e-4)


def interpolator_cin_stand_in(odd, odd_units, even, even_units):
    return (".subckt interpolator op on ep en w0 w1 w2 w3 w4 w5 w6 w7 outp outn vdd vss\n"
            + f"codd op vss {odd:.6g}\ncoddunits op oddunits {odd_units:.6g}\n"
            + switch("oddunits", "oddunits", "w0", "v(vdd)/2")
            + f"ceven ep vss {even:.6g}\ncevenunits ep evenunits {even_units:.6g}\n"
            + switch("evenunits", "evenunits", "vdd", "v(w0)+v(vdd)/2")
            + "boutp outp vss v = v(vdd)-0.1\nboutn outn vss v = v(vdd)-0.2\n.ends\n")


def test_interpolator_input_deck_finds_known_capacitance(tmp_path):
    code, results = run_deck(tmp_path, "selector_interpolator_cin.sp",
                             interpolator_cin_stand_in(0.30e-15, 0.25e-15, 0.45e-15, 0.20e-15), ["interpolator"])
    assert code == 0
    expected = {"odd_input_no_units_cin_ff": 0.30, "odd_input_all_units_cin_ff": 0.55,
                "even_input_no_units_cin_ff": 0.65, "even_input_all_units_cin_ff": 0.45}
    assert {tokens[0]: float(tokens[1]) for tokens in results} == pytest.approx(expected, abs=1e-4)


def test_input_deck_fails_where_an_analysis_fails(tmp_path):
    # the operating point has no solution once the weights are high
    garbled = (".subckt interpolator op on ep en w0 w1 w2 w3 w4 w5 w6 w7 outp outn vdd vss\ncodd op vss 0.3f\n"
               "ceven ep vss 0.4f\nboutp outp vss v = 0.5+sqrt(0.35-v(w0))\nboutn outn vss v = 0.5\n.ends\n")
    code, results = run_deck(tmp_path, "selector_interpolator_cin.sp", garbled, ["interpolator"])
    assert code != 0
    assert results == [["odd_input_no_units_cin_ff", "0.3"], ["measure_failed", "odd_input_all_units"]]


# tree and interpolator decks

# the chain's clock edges are slowed to 60 ps, so every tap is a linear ramp for longer than a phase step, and
# every stand-in is a pointwise function of its inputs. a tree passes its selected tap less a set level, which
# moves its rising crossing level/slope late and its falling one as much early. the interpolator mixes the trees
# linearly with unequal unit weights, so n units put the crossing at the share of the phase step that their
# weights hold. the converter switches at a set level of its input.

EDGE = 60e-12
TAP_GAIN, TAP_COMMON = 0.5, 0.5
TAP_SLOPE = 2 * TAP_GAIN * 0.7 / EDGE
TAP_OFFSET = SOURCE_SKEW / 2 * TAP_SLOPE
TREE_GAIN, TREE_COMMON = 0.8, 0.55
MIX_GAIN, MIX_COMMON = 1.2, 0.6
MIX_SLOPE = MIX_GAIN * TREE_GAIN * TAP_SLOPE
STROBE_DELAY = 3e-12
CURRENTS = dict(odd=200e-6, even=260e-6, interpolator=450e-6, buffer=90e-6)


def linear_source():
    """Taps that follow the clocks' difference, pulled down so that each high half is 1 ps short."""
    return (".subckt selector_source clock clockb outp outn vdd vss\n"
            f"boutp outp vss v = {TAP_COMMON}+{TAP_GAIN / 2}*(v(clock)-v(clockb))+{TAP_OFFSET / 2:.9g}\n"
            f"boutn outn vss v = {TAP_COMMON}-{TAP_GAIN / 2}*(v(clock)-v(clockb))-{TAP_OFFSET / 2:.9g}\n.ends\n")


def linear_tree(name, errors, current):
    """A tree whose input k crosses errors[k] seconds late on its rising edge."""
    text = f".subckt {name} i0p i0n i1p i1n i2p i2n i3p i3n s0 s0b s1 s1b pol polb outp outn vdd vss\n"
    text += sense("pick0", "s0", "pick0", "v(s0b)") + sense("pick1", "s1", "pick1", "v(s1b)")
    text += sense("invert", "pol", "invert", "v(polb)")

    # the selects' inverters, left with no load, settled at a false operating point (0.75 V out for a high input)
    text += "".join(f"r{port} {port} vss 1g\n" for port in ("s0", "s0b", "s1", "s1b", "pol", "polb"))
    level = [f"(v(i{k}p)-v(i{k}n)-{error * TAP_SLOPE:.9g})" for k, error in enumerate(errors)]
    text += (f"bpicked picked vss v = (1-2*v(invert))*{TREE_GAIN}*"
             f"(v(pick1)*(v(pick0)*{level[3]}+(1-v(pick0))*{level[2]})"
             f"+(1-v(pick1))*(v(pick0)*{level[1]}+(1-v(pick0))*{level[0]}))\n"
             f"boutp outp vss v = {TREE_COMMON}+v(picked)/2\nboutn outn vss v = {TREE_COMMON}-v(picked)/2\n"
             f"isupply vdd vss {current:.6g}\n.ends\n")
    return text


def linear_interpolator(dnl, odd=True):
    """Unit i weighs 1 + dnl[i], so the step it adds is that many LSB; without odd the odd input is left out."""
    text = ".subckt interpolator op on ep en w0 w1 w2 w3 w4 w5 w6 w7 outp outn vdd vss\n"
    text += "".join(sense(f"unit{i}", f"w{i}", f"unit{i}") for i in range(8))
    odd_input = "(v(op)-v(on))" if odd else "0"
    units = "+".join(f"{1 + value:.9g}*(v(unit{i})*{odd_input}+(1-v(unit{i}))*(v(ep)-v(en)))"
                     for i, value in enumerate(dnl))
    text += (f"bmix mix vss v = {MIX_GAIN / (8 + sum(dnl)):.9g}*({units})\n"
             f"boutp outp vss v = {MIX_COMMON}+v(mix)/2\nboutn outn vss v = {MIX_COMMON}-v(mix)/2\n"
             f"isupply vdd vss {CURRENTS['interpolator']:.6g}\n.ends\n")
    return text


def linear_buffer(level=STROBE_DELAY * MIX_SLOPE):
    return (".subckt cml_to_cmos inp inn out outb vdd vss\n"
            + sense("switched", "inp", "switched", f"v(inn)+{level:.9g}", 0.02)
            + "bout out vss v = v(vdd)*v(switched)\nboutb outb vss v = v(vdd)*(1-v(switched))\n"
            + f"isupply vdd vss {CURRENTS['buffer']:.6g}\n.ends\n")


def slow_chain():
    chain = (BLOCK / "selector_chain.sp").read_text()
    chain, hits = re.subn(r"^(xodd .*) mux_tree$", r"\1 mux_tree_odd", chain, flags=re.M)
    assert hits == 1
    chain, hits = re.subn(r"^(\.param period=312\.5p) edge=18p ", rf"\1 edge={EDGE:g} ", chain, flags=re.M)
    assert hits == 1
    return chain


def selector_run(tmp_path, deck, even_errors=(0,) * 4, odd_errors=(0,) * 4, dnl=(0,) * 8, odd=True, buffer=None):
    stand_ins = (linear_tree("mux_tree", even_errors, CURRENTS["even"])
                 + linear_tree("mux_tree_odd", odd_errors, CURRENTS["odd"]) + linear_interpolator(dnl, odd)
                 + (buffer or linear_buffer()))
    return run_deck(tmp_path, deck, stand_ins, ["mux_tree", "interpolator", "cml_to_cmos"], chain=slow_chain(),
                    source=linear_source())


STUCK_BUFFER = ".subckt cml_to_cmos inp inn out outb vdd vss\nbout out vss v = 0\nboutb outb vss v = v(vdd)\n.ends\n"
TREE_CASES = {"worst early, even tree": ((0, 2.0, 0, -3.4), (0.4, 0, -0.6, 0)),
              "worst late, odd tree": ((0, 0.5, -0.6, 0), (0, -3.4, 0, 2.0))}


@pytest.mark.parametrize("case", TREE_CASES, ids=list(TREE_CASES))
def test_tree_deck_finds_known_errors(tmp_path, case):
    even_errors, odd_errors = TREE_CASES[case]
    code, results = selector_run(tmp_path, "selector_mux_tree.sp", [value * 1e-12 for value in even_errors],
                                 [value * 1e-12 for value in odd_errors])
    assert code == 0
    skews = [float(tokens[-1]) for tokens in results if tokens[:3] == ["tap0", "half", "period"]]
    assert skews == pytest.approx([SOURCE_SKEW * 1e12] * 8, abs=0.02)

    # with the polarity set the strobe rises on the tap's falling crossing, which the tree's level moves early
    for tree, errors in enumerate((even_errors, odd_errors)):
        for pol in (0, 1):
            for s1 in (0, 1):
                for s0 in (0, 1):
                    setting = ("tree", str(tree), "s1", str(s1), "s0", str(s0), "pol", str(pol))
                    error = errors[2 * s1 + s0]
                    assert figure(results, "phase", setting) == 2 * (2 * s1 + s0) + tree + 8 * pol
                    expected = SOURCE_SKEW * 1e12 - error if pol else error
                    assert figure(results, "error_ps", setting) == pytest.approx(expected, abs=0.02)
    assert figure(results, "worst_error_ps") == pytest.approx(3.4, abs=0.02)


def test_tree_deck_fails_on_a_stuck_strobe(tmp_path):
    code, results = selector_run(tmp_path, "selector_mux_tree.sp", buffer=STUCK_BUFFER)
    assert code != 0
    assert sum(tokens[0] == "measure_failed" for tokens in results) == 16
    assert results[-1] == ["failed"]
    assert not any(tokens[0] == "worst_error_ps" for tokens in results)


INTERPOLATOR_CASES = {"high step first": (0.1, 0.3, -0.2, 0, -0.45, 0.05, 0.1, 0.1),
                      "low step first": (0.1, -0.45, -0.2, 0, 0.3, 0.05, 0.1, 0.1)}


@pytest.mark.parametrize("case", INTERPOLATOR_CASES, ids=list(INTERPOLATOR_CASES))
def test_interpolator_deck_finds_known_steps(tmp_path, case):
    dnl = INTERPOLATOR_CASES[case]
    code, results = selector_run(tmp_path, "selector_interpolator.sp", dnl=dnl)
    assert code == 0
    delay = STROBE_DELAY * 1e12
    for units in range(9):
        assert figure(results, "delay_ps", ("units", str(units))) == pytest.approx(delay, abs=0.02)
        if units < 8:
            delay += (1 + dnl[units]) * LSB_PS
    for step in range(1, 9):
        assert figure(results, "dnl_lsb", ("step", str(step))) == pytest.approx(dnl[step - 1], abs=0.01)
        assert figure(results, "step_ps", ("step", str(step))) == pytest.approx((1 + dnl[step - 1]) * LSB_PS, abs=0.02)
    assert figure(results, "worst_dnl_lsb") == pytest.approx(0.45, abs=0.01)
    assert figure(results, "span_lsb") == pytest.approx(8, abs=0.01)

    assert figure(results, "tree", ("power_mw",)) == pytest.approx(CURRENTS["odd"] * 0.7e3, rel=0.01)
    both = CURRENTS["odd"] + CURRENTS["even"]
    assert figure(results, "both_trees", ("power_mw",)) == pytest.approx(both * 0.7e3, rel=0.01)
    assert figure(results, "interpolator", ("power_mw",)) == pytest.approx(CURRENTS["interpolator"] * 0.7e3, rel=0.01)
    assert figure(results, "buffer", ("power_mw",)) == pytest.approx(CURRENTS["buffer"] * 0.7e3, rel=0.01)

    # the strobe rises STROBE_DELAY late and falls as much early, on taps whose high half is 1 ps short
    high = PERIOD / 2 + SOURCE_SKEW - 2 * STROBE_DELAY
    assert figure(results, "strobe_duty_pct") == pytest.approx(100 * high / PERIOD, abs=0.01)
    assert figure(results, "odd", ("tree_edge_ps",)) == pytest.approx(0.8 * EDGE * 1e12, abs=0.05)
    assert figure(results, "even", ("tree_edge_ps",)) == pytest.approx(0.8 * EDGE * 1e12, abs=0.05)
    tap_swing = TAP_GAIN * 0.7
    tree_high = TREE_COMMON + TREE_GAIN * (tap_swing + TAP_OFFSET) / 2
    interp_high = MIX_COMMON + MIX_GAIN * TREE_GAIN * (tap_swing + TAP_OFFSET) / 2
    assert figure(results, "tree_swing", ("tree_edge_ps",)) == pytest.approx(TREE_GAIN * tap_swing, abs=1e-3)
    assert figure(results, "tree_high", ("tree_edge_ps",)) == pytest.approx(tree_high, abs=1e-3)
    mix_swing = MIX_GAIN * TREE_GAIN * tap_swing
    assert figure(results, "interp_swing", ("tree_edge_ps",)) == pytest.approx(mix_swing, abs=1e-3)
    assert figure(results, "interp_high", ("tree_edge_ps",)) == pytest.approx(interp_high, abs=1e-3)


def test_interpolator_deck_fails_without_its_odd_input(tmp_path):
    code, results = selector_run(tmp_path, "selector_interpolator.sp", odd=False)
    assert code != 0
    assert ["measure_failed", "units", "8"] in results
    assert results[-1] == ["failed"]
    assert not any(tokens[0] in ("worst_dnl_lsb", "step") for tokens in results)
