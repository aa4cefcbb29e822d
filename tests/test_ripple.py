import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.ripple import interval_errors, ripple_jitter, ripple_window, tone_amplitude  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ripple"
PS = 1e-12
FREF = 3.2e9
PERIOD = 1 / FREF
RIPPLE_HZ = 100e6
VDD = 0.7
RAMP = 20 * PS


def square(time, rises, falls, low, high):
    """A signal that ramps through the middle of low and high at each rise and fall."""
    points = sorted([(t - RAMP / 2, low) for t in rises] + [(t + RAMP / 2, high) for t in rises]
                    + [(t - RAMP / 2, high) for t in falls] + [(t + RAMP / 2, low) for t in falls])
    knots = [time[0]] + [t for t, _ in points] + [time[-1]]
    values = [low] + [v for _, v in points] + [points[-1][1]]
    return np.interp(time, knots, values)


def pair(time, rises, falls, low, high):
    positive = square(time, rises, falls, low, high)
    return positive, low + high - positive


def edges(cycles, delay, rise_ps, fall_ps=None, step_ps=0.0, step_cycle=None):
    """Reference rises at whole periods, and output rises and falls moved by the given sines of the cycle index,
    which sample the ripple at its peaks."""
    index = np.arange(1, cycles)
    phase = 2 * np.pi * RIPPLE_HZ * index * PERIOD
    rises = index * PERIOD + delay + rise_ps * PS * np.sin(phase)
    fall_ps = rise_ps if fall_ps is None else fall_ps
    falls = rises - rise_ps * PS * np.sin(phase) + PERIOD / 2 + fall_ps * PS * np.sin(phase)
    if step_cycle is not None:
        rises[index >= step_cycle] += step_ps * PS
        falls[index >= step_cycle] += step_ps * PS
    return index * PERIOD, rises, falls


def waves(cycles=80, delay=150 * PS, rise_ps=1.0, fall_ps=None, step_ps=0.0, step_cycle=None, sample=0.5 * PS):
    time = np.arange(0, (cycles + 1) * PERIOD, sample)
    reference, rises, falls = edges(cycles, delay, rise_ps, fall_ps, step_ps, step_cycle)
    reference_p, reference_n = pair(time, reference, reference + PERIOD / 2, VDD - 0.3, VDD)
    output_p, output_n = pair(time, rises, falls, 0.0, VDD)
    return time, output_p, output_n, reference_p, reference_n


# peak-to-peak jitter

def test_sine_on_the_rising_edge_gives_twice_its_amplitude():
    time, output_p, output_n, reference_p, reference_n = waves(rise_ps=1.0, fall_ps=3.0)
    start = 10 * PERIOD
    jitter = ripple_jitter(time, output_p, output_n, reference_p, reference_n, FREF, start, RIPPLE_HZ)
    assert jitter.pp * 1e12 == pytest.approx(2.0, abs=0.01)
    assert jitter.periods == 2 and jitter.edges == 64
    assert np.mean(jitter.errors) * 1e12 == pytest.approx(150.0, abs=0.01)


def test_swapped_pair_measures_the_falling_edge():
    time, output_p, output_n, reference_p, reference_n = waves(rise_ps=1.0, fall_ps=3.0)
    jitter = ripple_jitter(time, output_n, output_p, reference_p, reference_n, FREF, 10 * PERIOD, RIPPLE_HZ)
    assert jitter.pp * 1e12 == pytest.approx(6.0, abs=0.02)


def test_swapped_reference_moves_the_mean_by_half_a_period():
    time, output_p, output_n, reference_p, reference_n = waves(rise_ps=1.0)
    jitter = ripple_jitter(time, output_p, output_n, reference_n, reference_p, FREF, 10 * PERIOD, RIPPLE_HZ)
    assert np.mean(jitter.errors) * 1e12 == pytest.approx(150.0 - PERIOD / 2 * 1e12, abs=0.01)


def test_a_sine_of_either_sign_gives_the_same_peak_to_peak():
    time, *signals = waves(rise_ps=1.5)
    plus = ripple_jitter(time, *signals, FREF, 10 * PERIOD, RIPPLE_HZ).pp
    time, *signals = waves(rise_ps=-1.5)
    minus = ripple_jitter(time, *signals, FREF, 10 * PERIOD, RIPPLE_HZ).pp
    assert plus * 1e12 == pytest.approx(3.0, abs=0.01) and minus == pytest.approx(plus, abs=0.01 * PS)


def test_a_step_before_the_window_is_left_out_and_one_inside_is_counted():
    time, *signals = waves(rise_ps=1.0, step_ps=20.0, step_cycle=9)
    assert ripple_jitter(time, *signals, FREF, 10 * PERIOD, RIPPLE_HZ).pp * 1e12 == pytest.approx(2.0, abs=0.01)
    time, *signals = waves(rise_ps=1.0, step_ps=4.0, step_cycle=41)
    assert ripple_jitter(time, *signals, FREF, 10 * PERIOD, RIPPLE_HZ).pp * 1e12 == pytest.approx(6.0, abs=0.02)


def test_an_output_near_a_whole_period_stays_in_one_piece():
    time, *signals = waves(delay=PERIOD - 0.5 * PS, rise_ps=1.0)
    jitter = ripple_jitter(time, *signals, FREF, 10 * PERIOD, RIPPLE_HZ)
    assert jitter.pp * 1e12 == pytest.approx(2.0, abs=0.01)
    errors = interval_errors([0.0, 1.0, 2.0], [0.95, 1.02, 2.97], 1.0)
    assert np.max(errors) - np.min(errors) == pytest.approx(0.07)


def test_window_takes_whole_ripple_periods():
    assert ripple_window(0.0, 25e-9, RIPPLE_HZ) == (pytest.approx(20e-9), 2)
    assert ripple_window(1e-9, 31.5e-9, RIPPLE_HZ, 3) == (pytest.approx(31e-9), 3)
    with pytest.raises(MeasureError, match="at least 2"):
        ripple_window(0.0, 19e-9, RIPPLE_HZ)
    with pytest.raises(MeasureError, match="not after"):
        ripple_window(5e-9, 5e-9, RIPPLE_HZ)
    with pytest.raises(MeasureError, match="positive"):
        ripple_window(0.0, 25e-9, 0.0)


def test_short_run_missing_edge_or_no_signal_fails():
    time, *signals = waves(cycles=70)
    with pytest.raises(MeasureError, match="ripple periods"):
        ripple_jitter(time, *signals, FREF, 10 * PERIOD, RIPPLE_HZ)
    time, output_p, output_n, reference_p, reference_n = waves()
    gap = (time > 40.2 * PERIOD) & (time < 41.0 * PERIOD)
    output_p[gap], output_n[gap] = 0.0, VDD
    with pytest.raises(MeasureError, match="output: mean period"):
        ripple_jitter(time, output_p, output_n, reference_p, reference_n, FREF, 10 * PERIOD, RIPPLE_HZ)
    flat = np.full_like(time, VDD / 2)
    with pytest.raises(MeasureError):
        ripple_jitter(time, flat, flat, reference_p, reference_n, FREF, 10 * PERIOD, RIPPLE_HZ)
    with pytest.raises(MeasureError, match="no reference edge"):
        interval_errors([1.0, 2.0], [0.5, 1.5], 1.0)
    with pytest.raises(MeasureError, match="no output edges"):
        interval_errors([1.0, 2.0], [], 1.0)


# ripple amplitude

def test_tone_amplitude_finds_the_ripple_beside_the_clock():
    time = np.sort(np.random.default_rng(3).uniform(0, 25e-9, 40000))
    supply = VDD + 0.01 * np.sin(2 * np.pi * RIPPLE_HZ * time + 0.4) + 0.004 * np.sin(2 * np.pi * FREF * time)
    assert tone_amplitude(time, supply, RIPPLE_HZ, 2e-9, 22e-9) == pytest.approx(0.01, rel=0.005)
    assert tone_amplitude(time, supply, 2 * RIPPLE_HZ, 2e-9, 22e-9) < 0.0005


def test_tone_amplitude_refuses_a_window_outside_or_a_bad_signal():
    time = np.linspace(0, 20e-9, 2001)
    supply = VDD + 0.01 * np.sin(2 * np.pi * RIPPLE_HZ * time)
    with pytest.raises(MeasureError, match="outside"):
        tone_amplitude(time, supply, RIPPLE_HZ, 1e-9, 21e-9)
    supply[5] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        tone_amplitude(time, supply, RIPPLE_HZ, 0.0, 20e-9)
    with pytest.raises(MeasureError, match="differ in shape"):
        tone_amplitude(time, supply[:-1], RIPPLE_HZ, 0.0, 20e-9)


# the bench's ripple measure on a written run

def write_run(folder, ripple_v=0.01, lock_cycle=12, cycles=80, rise_ps=1.0):
    sample = 2 * PS
    time, output_p, output_n, reference_p, reference_n = waves(cycles=cycles, rise_ps=rise_ps, sample=sample)
    columns = {name: np.zeros_like(time) for _, name in loop.probes(ripple_v)}
    columns |= {"strobe": output_p, "strobe_n": output_n, "clk_p_source": reference_p, "clk_n_source": reference_n,
                "supply_v": VDD + ripple_v * np.sin(2 * np.pi * RIPPLE_HZ * time),
                "lock": np.where(time > lock_cycle * PERIOD, VDD, 0.0)}
    data = np.column_stack([time] + [columns[name] for _, name in loop.probes(ripple_v)])
    np.savetxt(folder / "waves.txt", data, fmt="%.9e")


def test_bench_measures_from_the_lock_flag(tmp_path):
    write_run(tmp_path)
    results, log = loop.measure_ripple(tmp_path, FREF, VDD, 0.01)
    assert results["pp_jitter_ps"] == pytest.approx(2.0, abs=0.02)
    assert results["ripple_mv"] == pytest.approx(10.0, rel=0.01)
    assert results["ripple_periods"] == 2 and results["lock_flag"] == 1
    assert any(line.startswith("lock flag rose at 3.75") for line in log)


def test_bench_refuses_a_weak_ripple_a_low_flag_or_a_garbled_file(tmp_path):
    write_run(tmp_path, ripple_v=0.005)
    with pytest.raises(loop.BenchError, match="5.000 mV of ripple, not 10 mV"):
        loop.measure_ripple(tmp_path, FREF, VDD, 0.01)
    write_run(tmp_path, lock_cycle=200)
    with pytest.raises(loop.BenchError, match="lock flag is not held"):
        loop.measure_ripple(tmp_path, FREF, VDD, 0.01)
    with pytest.raises(loop.BenchError, match="non-numeric"):
        loop.measure_ripple(CASES / "garbled", FREF, VDD, 0.01)
    with pytest.raises(loop.BenchError, match="no such file"):
        loop.measure_ripple(tmp_path / "absent", FREF, VDD, 0.01)


# deck and run length

@pytest.fixture(scope="module")
def ripple_deck():
    return loop.deck(Path("header.spice"), Path("cells.spice"), FREF, 0.02, 150, VDD, 1.5625e-12, ripple=0.01)


def test_ripple_reaches_the_strobe_through_the_grid_and_its_decoupling(ripple_deck):
    assert re.search(r"^vsup vdd_grid 0 dc \{vdd\} sin\(\{vdd\} 0\.01 1e\+08 0 0 0\)$", ripple_deck, re.M)
    assert re.search(r"^rgrid vdd_grid vdd 0\.2$", ripple_deck, re.M)
    assert re.search(r"^cdecouple vdd 0 \{5e-11\*cap_scale\}$", ripple_deck, re.M)
    assert not re.search(r"^v\S* vdd 0 ", ripple_deck, re.M)
    assert re.search(r"^\.ic .* v\(vdd\)=\{vdd\}$", ripple_deck, re.M)
    plain = loop.deck(Path("header.spice"), Path("cells.spice"), FREF, 0.02, 150, VDD, 1.5625e-12)
    assert re.search(r"^vsup vdd 0 \{vdd\}$", plain, re.M) and "sin(" not in plain and "v(strobe_n)" not in plain


def test_ripple_run_goes_on_for_one_ripple_period_after_the_flag(ripple_deck):
    control = ripple_deck.split(".control", 1)[1]
    # 32 reference cycles of the ripple and 1.5 for the last strobe edge and the reference edge after it
    assert re.search(r"^  let tend = trise \+ 1\.0468[78]e-08$", control, re.M)
    assert re.search(r"^if trise < 3\.625e-08$", control, re.M)
    assert "v(clk_p_src) v(clk_n_src) v(strobe_n)" in control
    assert loop.ripple_tail(FREF) == pytest.approx(33.5)
    assert loop.ripple_cycles(40, FREF) == loop.RELEASE_CYCLES + 40 + 18 + 34


def test_ripple_option_takes_volts():
    assert loop.volts("0.01") == pytest.approx(0.01)
    for text in ("0", "-0.01", "10"):
        with pytest.raises(argparse.ArgumentTypeError):
            loop.volts(text)


# the wrapper's code preset in Icarus

@pytest.mark.parametrize("code, odd, even, weight", [(64, 4, 4, "00000000"), (37, 2, 2, "00011111")])
def test_wrapper_presets_and_holds_the_code(tmp_path, code, odd, even, weight):
    listed = (ROOT / "rtl" / "strobe_ctrl.f").read_text().splitlines()
    sources = [ROOT / line.strip() for line in listed if line.strip()]
    build = subprocess.run(["iverilog", "-g2012", "-s", "strobe_loop_code_tb", f"-Pstrobe_loop_code_tb.CODE={code}",
                            "-o", str(tmp_path / "tb.vvp"), *map(str, sources), str(loop.WRAPPER),
                            str(CASES / "strobe_loop_code_tb.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0 and "end" in run.stdout.splitlines(), run.stdout + run.stderr
    lines = [line.split() for line in run.stdout.splitlines() if line.startswith("edge ")]
    assert len(lines) == 39
    for words in lines:
        assert words[3:12:2] == [str(code), str(code), str(odd), str(even), weight], words

    # the sequence itself is the one without a code preset: release on the second rising edge, lock eight samples
    # later
    release = min(int(words[1]) for words in lines if words[13] == "00")
    lock = min(int(words[1]) for words in lines if words[15] == "1")
    assert release == 2 and lock - release == 8
