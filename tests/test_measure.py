import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import (COLUMNS, MeasureError, average_power_mw, crossings, differential_crossings, divide_ratio,
                     duty_cycle_pct, edge_delays, end_tap_phase, lock_error_deg, lock_flag, read_waves, release_time,
                     settle_cycles, settling_cycles, settling_error_pct, settling_to_cycles, stage_delays,
                     static_phase_error_ps)

CASES = ROOT / "tests" / "cases" / "measure"
PS = 1e-12
VDD = 0.7
LOW = VDD - 0.3
EDGE = 20 * PS


def trapezoid(time, rises, falls, low=LOW, high=VDD, edge=EDGE):
    points = sorted([(t - edge / 2, low) for t in rises] + [(t + edge / 2, high) for t in rises]
                    + [(t - edge / 2, high) for t in falls] + [(t + edge / 2, low) for t in falls])
    start = high if falls and (not rises or min(falls) < min(rises)) else low
    knots = [time[0]] + [t for t, _ in points] + [time[-1]]
    values = [start] + [v for _, v in points] + [points[-1][1]]
    return np.interp(time, knots, values)


def differential(time, rises, period):
    """A CML pair whose p - n rises through zero at each rise and falls half a period later."""
    rises = np.asarray(rises)
    positive = trapezoid(time, list(rises), list(rises + period / 2))
    return positive, LOW + VDD - positive


def loop_waves(fref=3.2e9, cycles=40, error_ps=None, stage_weights=None, duty=0.5, current=None):
    period = 1 / fref
    time = np.arange(0, (cycles + 2) * period, PS)
    clock = 30 * PS + period * np.arange(cycles + 1)
    tap0 = clock + 12 * PS
    error = np.zeros(len(tap0)) if error_ps is None else np.resize(np.asarray(error_ps) * PS, len(tap0))
    line = period / 2 + error
    weights = np.full(8, 1 / 8) if stage_weights is None else np.asarray(stage_weights) / np.sum(stage_weights)
    fraction = np.concatenate(([0.0], np.cumsum(weights)))

    vectors = {}
    vectors["clk_p"], vectors["clk_n"] = differential(time, clock, period)
    for index in range(9):
        vectors[f"tap{index}_p"], vectors[f"tap{index}_n"] = differential(time, tap0 + fraction[index] * line, period)
    strobe_rise = tap0 + 40 * PS
    vectors["strobe"] = trapezoid(time, list(strobe_rise), list(strobe_rise + duty * period), 0.0, VDD)
    vectors["supply_v"] = np.full(len(time), VDD)
    vectors["supply_i"] = np.full(len(time), -10e-3) if current is None else current(time)
    return time, vectors


def write_waves(path, time, vectors, names=COLUMNS, single_scale=False):
    columns = [time] + [vectors[name] for name in names] if single_scale else \
        [column for name in names for column in (time, vectors[name])]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")
    return path


def run_measure(*arguments):
    return subprocess.run([sys.executable, "-m", "measure", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in pairs}


# reader

def test_reader_repeated_time():
    waves = read_waves(CASES / "good.txt", ["a", "b"])
    assert np.allclose(waves.time, np.arange(5) * PS)
    assert np.allclose(waves["a"], 0.035 * np.arange(5))
    assert np.allclose(waves["b"], 0.7 - 0.035 * np.arange(5))


def test_reader_single_scale():
    waves = read_waves(CASES / "good_single.txt", ["a", "b"], single_scale=True)
    assert np.allclose(waves["b"], 0.7 - 0.035 * np.arange(5))


def test_reader_layout_must_match_the_caller():
    with pytest.raises(MeasureError, match="columns"):
        read_waves(CASES / "good.txt", ["a", "b"], single_scale=True)
    with pytest.raises(MeasureError, match="columns"):
        read_waves(CASES / "good_single.txt", ["a", "b"])


@pytest.mark.parametrize("case, message", [
    ("short_row.txt", r"short_row.txt:3: 3 columns"),
    ("header.txt", r"header.txt:1: non-numeric"),
    ("text.txt", r"text.txt:3: non-numeric"),
    ("backwards.txt", r"not increasing at data row 4"),
    ("empty.txt", r"empty"),
])
def test_reader_rejects_garbled_files(case, message):
    with pytest.raises(MeasureError, match=message):
        read_waves(CASES / case, ["a", "b"])


def test_reader_rejects_missing_file_and_unknown_vector(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_waves(tmp_path / "absent.txt", ["a", "b"])
    with pytest.raises(MeasureError, match="no vector c"):
        read_waves(CASES / "good.txt", ["a", "b"])["c"]


def test_reader_rejects_equal_times_and_disagreeing_scales(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("0 0.1 0 0.2\n1e-12 0.2 1e-12 0.3\n1e-12 0.3 1e-12 0.4\n")
    with pytest.raises(MeasureError, match="not increasing at data row 3"):
        read_waves(repeated, ["a", "b"])
    skewed = tmp_path / "skewed.txt"
    skewed.write_text("0 0.1 0 0.2\n1e-12 0.2 2e-12 0.3\n")
    with pytest.raises(MeasureError, match="time of b differs"):
        read_waves(skewed, ["a", "b"])
    special = tmp_path / "special.txt"
    special.write_text("0 0.1 0 nan\n1e-12 0.2 1e-12 0.3\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        read_waves(special, ["a", "b"])


# crossings

def test_crossings_of_a_sine_rise_and_fall_apart():
    time = np.arange(0, 2e-9, PS)
    period = 400 * PS
    wave = np.sin(2 * np.pi * (time - 50 * PS) / period)
    rises = crossings(time, wave, 0.0, "rise")
    falls = crossings(time, wave, 0.0, "fall")
    assert np.allclose(rises, 50 * PS + period * np.arange(5), atol=0.01 * PS)
    assert np.allclose(falls, 250 * PS + period * np.arange(5), atol=0.01 * PS)


def test_crossings_at_a_level_interpolate_between_samples():
    time = np.array([0, 10, 20, 30]) * PS
    wave = np.array([0.0, 0.2, 0.6, 0.7])
    assert np.allclose(crossings(time, wave, 0.35, "rise"), [13.75 * PS])
    assert len(crossings(time, wave, 0.35, "fall")) == 0


def test_differential_crossing_follows_the_sign_of_p_minus_n():
    time = np.arange(0, 1e-9, PS)
    positive, negative = differential(time, [200 * PS, 520 * PS], 320 * PS)
    assert np.allclose(differential_crossings(time, positive, negative, "rise"), [200 * PS, 520 * PS])
    assert np.allclose(differential_crossings(time, negative, positive, "rise"), [360 * PS, 680 * PS])


def test_hysteresis_ignores_a_glitch():
    time = np.arange(0, 1e-9, PS)
    wave = trapezoid(time, [100 * PS, 600 * PS], [400 * PS], -0.3, 0.3)
    glitch = (time > 250 * PS) & (time < 256 * PS)
    wave[glitch] = -0.005
    assert len(crossings(time, wave, 0.0, "rise")) == 3
    assert np.allclose(crossings(time, wave, 0.0, "rise", hysteresis=0.02), [100 * PS, 600 * PS])


# end tap phase

def edges(fref, cycles, error_ps):
    period = 1 / fref
    tap0 = 10 * PS + period * np.arange(cycles)
    return tap0, tap0 + period / 2 + np.asarray(error_ps) * PS


def test_late_end_tap_reads_positive():
    tap0, tap8 = edges(3.125e9, 24, 3.0)
    record = end_tap_phase(tap0, tap8, 3.125e9)
    assert np.allclose(record.error_deg, 3.375)
    assert np.allclose(record.delay, 163 * PS)


def test_early_end_tap_reads_negative():
    tap0, tap8 = edges(3.125e9, 24, -2.0)
    assert np.allclose(end_tap_phase(tap0, tap8, 3.125e9).error_deg, -2.25)


def test_wrong_reference_frequency_fails():
    tap0, tap8 = edges(3.2e9, 24, 0.0)
    end_tap_phase(tap0, tap8, 3.2e9 * 1.009)
    with pytest.raises(MeasureError, match="not within 1%"):
        end_tap_phase(tap0, tap8, 3.2e9 * 1.011)
    with pytest.raises(MeasureError, match="not within 1%"):
        end_tap_phase(tap0, tap8, 1.6e9)


def test_extra_tap0_edge_fails():
    tap0, tap8 = edges(3.2e9, 200, 0.0)
    with pytest.raises(MeasureError, match="extra or missing edge"):
        end_tap_phase(np.sort(np.append(tap0, tap0[50] + 30 * PS)), tap8, 3.2e9)
    with pytest.raises(MeasureError, match="extra or missing edge"):
        end_tap_phase(np.delete(tap0, 50), tap8, 3.2e9)


def test_edge_delays_drop_a_start_with_no_stop():
    cycle, delay = edge_delays([0, 10, 20], [4, 15])
    assert list(cycle) == [0, 1]
    assert np.allclose(delay, [4, 5])


# lock error and settling

def test_lock_error_picks_the_largest_magnitude_in_both_orders():
    tail = np.zeros(16)
    tail[3], tail[9] = 2.0, -4.0
    assert lock_error_deg(np.concatenate((np.full(10, 40.0), tail))) == 4.0
    assert lock_error_deg(np.concatenate((np.full(10, 40.0), -tail))) == 4.0
    tail[3], tail[9] = -4.5, 1.0
    assert lock_error_deg(np.concatenate((np.full(10, 40.0), tail))) == 4.5
    assert lock_error_deg(np.concatenate((np.full(10, 40.0), tail[::-1]))) == 4.5


def test_lock_error_ignores_cycles_before_the_window():
    errors = np.concatenate(([-30.0, 20.0, 9.0, 9.0, 9.0, 6.0], np.full(16, 0.5)))
    assert lock_error_deg(errors) == 0.5
    assert lock_error_deg(errors, window=17) == 6.0


def test_lock_error_needs_enough_cycles():
    lock_error_deg(np.zeros(20))
    with pytest.raises(MeasureError, match="19 cycles"):
        lock_error_deg(np.zeros(19))


def test_static_phase_error_keeps_its_sign():
    tap0, tap8 = edges(3.2e9, 30, np.linspace(-1.5, -0.5, 30))
    record = end_tap_phase(tap0, tap8, 3.2e9)
    assert static_phase_error_ps(record) == pytest.approx(np.mean(np.linspace(-1.5, -0.5, 30)[-16:]), abs=1e-6)


def test_settling_counts_from_the_last_excursion():
    errors = np.array([30.0, 12.0, 4.0, -6.0, 3.0, 1.0, -0.5, 0.2])
    assert settle_cycles(errors, 5.0) == 4
    assert settle_cycles(-errors, 5.0) == 4
    assert settle_cycles(np.zeros(5), 5.0) == 0
    with pytest.raises(MeasureError, match="never settles"):
        settle_cycles(np.array([30.0, 1.0, 6.0]), 5.0)


# settling against the model

def decay(initial, retention, cycles, final=0.0):
    return final + (initial - final) * retention ** np.arange(cycles)


def test_settling_of_a_first_order_decay():
    # 0.8 a cycle reaches 10% of the step after ln(0.1) / ln(0.8) = 10.32 cycles; linear between samples
    exact = np.log(0.1) / np.log(0.8)
    below, above = 0.8 ** 10, 0.8 ** 11
    expected = 10 + (below - 0.1) / (below - above)
    assert settling_cycles(decay(40.0, 0.8, 60)) == pytest.approx(expected, abs=2e-3)
    assert settling_cycles(decay(40.0, 0.8, 60)) == pytest.approx(exact, abs=0.1)
    assert settling_cycles(decay(-40.0, 0.8, 60)) == pytest.approx(expected, abs=2e-3)
    assert settling_cycles(decay(40.0, 0.64, 60)) == pytest.approx(expected / 2, abs=0.3)


def test_settling_is_taken_about_the_final_value():
    # a static error of 2 deg at the end is the final value, not a deviation
    assert settling_cycles(decay(40.0, 0.8, 60, final=2.0)) == pytest.approx(settling_cycles(decay(38.0, 0.8, 60)))
    assert settling_cycles(decay(40.0, 0.8, 60, final=2.0), share=0.2) < settling_cycles(decay(40.0, 0.8, 60, final=2.0))


def test_settling_counts_from_the_last_excursion_out_of_the_band():
    errors = decay(40.0, 0.7, 50)
    errors[20] = 6.0
    assert settling_cycles(errors) == pytest.approx(20 + (6.0 - 4.0) / (6.0 - errors[21]), abs=2e-3)


def test_settling_fails_without_a_step_or_an_end():
    with pytest.raises(MeasureError, match="no step"):
        settling_cycles(np.full(40, 3.0))
    with pytest.raises(MeasureError, match="last 16 cycles"):
        settling_cycles(decay(40.0, 0.95, 40))
    with pytest.raises(MeasureError, match="at least 18"):
        settling_cycles(decay(40.0, 0.5, 17))
    with pytest.raises(MeasureError, match="finite"):
        settling_cycles([40.0, float("nan")] + [0.0] * 20)
    with pytest.raises(MeasureError, match="share"):
        settling_cycles(decay(40.0, 0.8, 60), share=1.5)


def test_settling_to_a_given_final_value():
    # a short run, 24 cycles of 0.8 a cycle about a static 1.5 deg, settles as the long run does about its mean
    expected = settling_cycles(decay(10.0, 0.8, 60, final=1.5))
    assert settling_to_cycles(decay(10.0, 0.8, 24, final=1.5), 1.5) == pytest.approx(expected, abs=2e-3)
    assert settling_to_cycles(decay(10.0, 0.64, 24, final=1.5), 1.5) == pytest.approx(expected / 2, abs=0.3)
    assert settling_to_cycles(decay(-10.0, 0.8, 24, final=1.5), 1.5) == pytest.approx(
        settling_cycles(decay(-10.0, 0.8, 60, final=1.5)), abs=2e-3)
    # a final value on the wrong side of the static error moves the band, and the error never settles into it
    assert settling_to_cycles(decay(10.0, 0.8, 24, final=1.5), 1.0) > expected
    with pytest.raises(MeasureError, match="last 4 cycles"):
        settling_to_cycles(decay(10.0, 0.8, 24, final=1.5), -1.5)


def test_settling_to_a_given_final_value_fails_short_or_garbled():
    with pytest.raises(MeasureError, match="last 4 cycles"):
        settling_to_cycles(decay(10.0, 0.9, 24), 0.0)
    with pytest.raises(MeasureError, match="at least 6"):
        settling_to_cycles(decay(10.0, 0.5, 5), 0.0)
    with pytest.raises(MeasureError, match="finite"):
        settling_to_cycles(decay(10.0, 0.8, 24), float("nan"))
    with pytest.raises(MeasureError, match="finite"):
        settling_to_cycles([10.0, None] + [0.0] * 20, 0.0)
    with pytest.raises(MeasureError, match="no step"):
        settling_to_cycles(np.full(24, 3.0), 3.0)


def test_settling_error_is_relative_to_the_transistors():
    assert settling_error_pct(10.0, 12.0) == pytest.approx(20.0)
    assert settling_error_pct(12.0, 10.0) == pytest.approx(100 * 2 / 12)
    assert settling_error_pct(10.0, 5.0) == pytest.approx(50.0)
    with pytest.raises(MeasureError, match="positive"):
        settling_error_pct(0.0, 5.0)



# divided clock

def test_divide_ratio_counts_reference_periods():
    period = 312.5 * PS
    time = np.arange(0, 40 * period, 0.5 * PS)
    rises = [(2.5 + 4 * n) * period for n in range(9)]
    clk_div = trapezoid(time, rises, [rise + 2 * period for rise in rises], 0.0, VDD)
    ratio, departure = divide_ratio(time, clk_div, VDD / 2, period)
    assert ratio == pytest.approx(4.0, abs=1e-3) and departure < 1e-3
    # a divide by two, and the same clock against a reference twice as fast, are told apart
    assert divide_ratio(time, clk_div, VDD / 2, period / 2)[0] == pytest.approx(8.0, abs=2e-3)
    halves = [(2.5 + 2 * n) * period for n in range(18)]
    assert divide_ratio(time, trapezoid(time, halves, [rise + period for rise in halves], 0.0, VDD), VDD / 2,
                        period)[0] == pytest.approx(2.0, abs=1e-3)


def test_divide_ratio_reports_a_missed_edge_and_fails_without_edges():
    period = 312.5 * PS
    time = np.arange(0, 40 * period, 0.5 * PS)
    rises = [(2.5 + 4 * n) * period for n in range(9) if n != 4]
    clk_div = trapezoid(time, rises, [rise + 2 * period for rise in rises], 0.0, VDD)
    ratio, departure = divide_ratio(time, clk_div, VDD / 2, period)
    assert departure > 3.0
    with pytest.raises(MeasureError, match="at least 3"):
        divide_ratio(time, np.zeros(len(time)), VDD / 2, period)
    with pytest.raises(MeasureError, match="at least 3"):
        divide_ratio(time, clk_div, VDD / 2, period, start=30 * period)


# lock flag and release

def flag_wave(time, rise=None, fall=None, high=VDD):
    wave = np.zeros(len(time))
    if rise is not None:
        wave = trapezoid(time, [rise], [fall] if fall is not None else [], 0.0, high)
    return wave


def test_lock_flag_held_to_the_end():
    period = 312.5 * PS
    time = np.arange(0, 40 * period, PS)
    flag, rise = lock_flag(time, flag_wave(time, 20 * period), VDD / 2, period)
    assert flag == 1 and rise == pytest.approx(20 * period, abs=0.01 * PS)
    assert lock_flag(time, flag_wave(time, 25 * period), VDD / 2, period) == (0, pytest.approx(25 * period, abs=0.01 * PS))
    assert lock_flag(time, flag_wave(time, 25 * period), VDD / 2, period, held_cycles=10)[0] == 1


def test_lock_flag_lost_or_never_set_reads_zero():
    period = 625 * PS
    time = np.arange(0, 40 * period, PS)
    assert lock_flag(time, flag_wave(time, 5 * period, 30 * period), VDD / 2, period) == (0, None)
    assert lock_flag(time, flag_wave(time), VDD / 2, period) == (0, None)


def test_lock_flag_takes_the_last_rise():
    period = 312.5 * PS
    time = np.arange(0, 50 * period, PS)
    wave = trapezoid(time, [5 * period, 30 * period], [12 * period], 0.0, VDD)
    assert lock_flag(time, wave, VDD / 2, period)[1] == pytest.approx(30 * period, abs=0.01 * PS)
    assert lock_flag(time, wave, VDD / 2, period)[0] == 1


def test_lock_flag_high_from_the_start_fails():
    period = 312.5 * PS
    time = np.arange(0, 20 * period, PS)
    with pytest.raises(MeasureError, match="from the start"):
        lock_flag(time, np.full(len(time), VDD), VDD / 2, period)
    with pytest.raises(MeasureError, match="not a number"):
        lock_flag(time, np.full(len(time), np.nan), VDD / 2, period)
    with pytest.raises(MeasureError, match="equal vectors"):
        lock_flag(time, np.zeros(5), VDD / 2, period)


def test_release_is_the_later_of_the_two_force_lines():
    time = np.arange(0, 2e-9, PS)
    early_fall = trapezoid(time, [], [500 * PS], 0.0, VDD)
    late_fall = trapezoid(time, [], [800 * PS], 0.0, VDD)
    assert release_time(time, early_fall, late_fall, VDD / 2) == pytest.approx(800 * PS, abs=0.01 * PS)
    assert release_time(time, late_fall, early_fall, VDD / 2) == pytest.approx(800 * PS, abs=0.01 * PS)


def test_release_needs_a_held_start_and_a_released_end():
    time = np.arange(0, 2e-9, PS)
    held = np.full(len(time), VDD)
    falling = trapezoid(time, [], [500 * PS], 0.0, VDD)
    with pytest.raises(MeasureError, match="still forced"):
        release_time(time, held, falling, VDD / 2)
    with pytest.raises(MeasureError, match="not held at the start"):
        release_time(time, np.zeros(len(time)), np.zeros(len(time)), VDD / 2)


# stage delays

def test_stage_delays_keep_their_order():
    period = 312.5 * PS
    clock = period * np.arange(30)
    stages = [7, 20, 18, 22, 19, 21, 17, 23, 16]
    lists = [clock + np.sum(stages[:index]) * PS for index in range(10)]
    assert np.allclose(np.array(stage_delays(lists)) / PS, stages)
    with pytest.raises(MeasureError, match="stage 0"):
        stage_delays([clock[:10], clock[:10] + 7 * PS])


# duty cycle

def test_duty_cycle_does_not_swap_high_and_low():
    time = np.arange(0, 12e-9, PS)
    period = 312.5 * PS
    rises = 15 * PS + period * np.arange(36)
    low_duty = trapezoid(time, list(rises), list(rises + 0.4 * period), 0.0, VDD)
    high_duty = trapezoid(time, list(rises), list(rises + 0.55 * period), 0.0, VDD)
    assert duty_cycle_pct(time, low_duty, VDD / 2) == pytest.approx(40.0, abs=0.01)
    assert duty_cycle_pct(time, high_duty, VDD / 2) == pytest.approx(55.0, abs=0.01)


def test_duty_cycle_is_taken_at_the_end_of_the_run():
    time = np.arange(0, 12e-9, PS)
    period = 312.5 * PS
    rises = 15 * PS + period * np.arange(36)
    high = np.where(np.arange(36) < 18, 0.4, 0.52) * period
    wave = trapezoid(time, list(rises), list(rises + high), 0.0, VDD)
    assert duty_cycle_pct(time, wave, VDD / 2, cycles=16) == pytest.approx(52.0, abs=0.01)


def test_duty_cycle_needs_enough_cycles():
    time = np.arange(0, 3e-9, PS)
    rises = 15 * PS + 312.5 * PS * np.arange(9)
    wave = trapezoid(time, list(rises), list(rises + 150 * PS), 0.0, VDD)
    with pytest.raises(MeasureError, match="complete cycles"):
        duty_cycle_pct(time, wave, VDD / 2)


# power

def test_power_drawn_from_the_supply_is_positive():
    time = np.linspace(0, 1e-9, 1001)
    voltage = np.full(len(time), 0.7)
    current = np.where(time < 0.5e-9, -10e-3, -20e-3)
    assert average_power_mw(time, voltage, current, 0.0, 1e-9) == pytest.approx(10.5, rel=1e-3)
    assert average_power_mw(time, voltage, current, 0.2005e-9, 0.4505e-9) == pytest.approx(7.0, rel=1e-9)
    assert average_power_mw(time, voltage, current, 0.6e-9, 0.9e-9) == pytest.approx(14.0, rel=1e-9)
    ramp = -20e-3 * time / 1e-9
    assert average_power_mw(time, voltage, ramp, 0.1005e-9, 0.3005e-9) == pytest.approx(0.7 * 20 * 0.2005, rel=1e-9)
    with pytest.raises(MeasureError, match="absorbs"):
        average_power_mw(time, voltage, -current, 0.0, 1e-9)


def test_power_is_a_mean_over_time_not_over_samples():
    time = np.concatenate((np.linspace(0, 0.5e-9, 501), np.linspace(0.5e-9, 1e-9, 11)[1:]))
    current = np.where(time <= 0.5e-9, -10e-3, -20e-3)
    assert average_power_mw(time, np.full(len(time), 0.7), current, 0.0, 1e-9) == pytest.approx(10.325, rel=1e-9)


def test_power_window_must_lie_in_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        average_power_mw(time, np.full(11, 0.7), np.full(11, -1e-3), 0.5e-9, 2e-9)
    with pytest.raises(MeasureError, match="not after"):
        average_power_mw(time, np.full(11, 0.7), np.full(11, -1e-3), 0.5e-9, 0.5e-9)


# command line

def test_command_line_prints_the_loop_figures(tmp_path):
    settling = np.concatenate((np.linspace(30, 0, 12), np.full(29, -1.0)))
    weights = [1.0, 1.1, 0.9, 1.0, 1.2, 0.8, 1.0, 1.0]
    time, vectors = loop_waves(fref=3.2e9, cycles=40, error_ps=settling, stage_weights=weights, duty=0.48)
    waves = write_waves(tmp_path / "loop.txt", time, vectors)
    result = run_measure("loop", "--waves", waves, "--fref", "3.2G", "--vdd", VDD, "--logic-power-mw", 1.5)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    degrees_per_ps = 360 / 312.5
    assert values["lock_error_deg"] == pytest.approx(degrees_per_ps, abs=0.01)
    assert values["spe_ps"] == pytest.approx(1.0, abs=0.01)
    assert values["phase_error_mean_ps"] == pytest.approx(-1.0, abs=0.01)
    assert values["settle_cycles"] == 10
    assert values["tap0_period_ps"] == pytest.approx(312.5, abs=0.01)
    assert values["delay_clk_tap0_ps"] == pytest.approx(12.0, abs=0.01)
    assert values["delay_tap4_tap5_ps"] == pytest.approx(155.25 * 1.2 / 8, abs=0.01)
    assert values["delay_tap5_tap6_ps"] == pytest.approx(155.25 * 0.8 / 8, abs=0.01)
    assert values["duty_pct"] == pytest.approx(48.0, abs=0.01)
    assert values["analog_power_mw"] == pytest.approx(7.0, rel=1e-4)
    assert values["power_mw"] == pytest.approx(8.5, rel=1e-4)


def test_command_line_single_scale_and_unlocked_run(tmp_path):
    time, vectors = loop_waves(fref=1.6e9, cycles=30, error_ps=[-9.0, 6.0])
    waves = write_waves(tmp_path / "loop.txt", time, vectors, single_scale=True)
    result = run_measure("loop", "--waves", waves, "--fref", "1.6e9", "--vdd", VDD, "--single-scale")
    assert result.returncode == 1
    values = figures(result.stdout)
    assert values["lock_error_deg"] == pytest.approx(9 * 360 / 625, abs=0.01)
    assert "settle_cycles" not in values
    assert values["analog_power_mw"] == pytest.approx(7.0, rel=1e-4)
    assert "settle_cycles not computed" in result.stderr


@pytest.mark.parametrize("case", ["absent.txt", "text.txt", "empty.txt"])
def test_command_line_fails_on_bad_input(case):
    result = run_measure("loop", "--waves", CASES / case, "--fref", "3.2e9", "--vdd", VDD)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure:" in result.stderr


def test_command_line_fails_on_a_wrong_sign_of_supply_current(tmp_path):
    time, vectors = loop_waves(cycles=24, current=lambda time: np.full(len(time), 10e-3))
    waves = write_waves(tmp_path / "loop.txt", time, vectors)
    result = run_measure("loop", "--waves", waves, "--fref", "3.2e9", "--vdd", VDD)
    assert result.returncode == 1
    assert "analog_power_mw not computed" in result.stderr
    assert "analog_power_mw" not in result.stdout


def test_command_line_needs_every_role():
    result = run_measure("loop", "--waves", CASES / "good.txt", "--fref", "3.2e9", "--vdd", VDD, "--columns", "a", "b")
    assert result.returncode == 2
    assert "lacks clk_p" in result.stderr


# lock plot

def test_lock_plot_is_a_small_png(tmp_path):
    time, vectors = loop_waves(cycles=30, error_ps=np.linspace(20, 0, 30))
    waves = write_waves(tmp_path / "loop.txt", time, vectors)
    picture = tmp_path / "lock.png"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_lock.py"), "--waves", str(waves),
                             "--fref", "3.2e9", "--out", str(picture), "--title", "synthetic lock transient"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 60_000


def test_lock_plot_shades_the_lock_flag(tmp_path):
    time, vectors = loop_waves(cycles=30, error_ps=np.linspace(20, 0, 30))
    vectors["lock"] = trapezoid(time, [20 / 3.2e9], [], 0.0, VDD)
    waves = write_waves(tmp_path / "loop.txt", time, vectors, names=COLUMNS + ["lock"])
    picture = tmp_path / "lock.png"
    command = [sys.executable, str(ROOT / "tools" / "plot_lock.py"), "--waves", str(waves), "--fref", "3.2e9",
               "--out", str(picture), "--title", "synthetic lock transient", "--columns", *COLUMNS, "lock"]
    result = subprocess.run(command + ["--lock", "lock"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert picture.stat().st_size < 60_000
    missing = subprocess.run(command + ["--lock", "flag"], capture_output=True, text=True, timeout=120)
    assert missing.returncode == 1 and "no vector flag" in missing.stderr
