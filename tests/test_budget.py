import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from measure import noise  # noqa: E402
from measure.timing import crossings  # noqa: E402

import budget  # noqa: E402

PERIOD = 312.5e-12
CASES = ROOT / "tests" / "cases" / "budget"


def square_wave(time, delays, period=PERIOD, edge=20e-12):
    """Differential clock whose k-th rising edge (at k T + T/4) comes delays[k] late; the falling edges stay."""
    value = np.full_like(time, -0.3)
    for k, delay in enumerate(delays):
        rise = k * period + period / 4 + delay
        fall = k * period + 3 * period / 4
        ramp_up = np.clip((time - rise) / edge + 0.5, 0, 1)
        ramp_down = np.clip((time - fall) / edge + 0.5, 0, 1)
        inside = (time >= k * period) & (time < (k + 1) * period)
        value = np.where(inside, -0.3 + 0.6 * ramp_up - 0.6 * ramp_down, value)
    return value


def test_white_density_over_a_band():
    freqs = np.logspace(6, 10, 41)
    density = np.full_like(freqs, 4e-24)
    assert noise.band_power(freqs, density, 1e6, 1.6e9) == pytest.approx(4e-24 * (1.6e9 - 1e6), rel=1e-9)
    assert noise.band_power(freqs, 2 * density, 1e6, 1.6e9) == pytest.approx(2 * 4e-24 * (1.6e9 - 1e6), rel=1e-9)


def test_flicker_density_over_a_band():
    freqs = np.logspace(6, 10, 9)
    assert noise.band_power(freqs, 3e-16 / freqs, 1e6, 1.6e9) == pytest.approx(3e-16 * math.log(1600), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    freqs = np.logspace(6, 9, 7)
    with pytest.raises(MeasureError):
        noise.band_power(freqs, np.ones_like(freqs), 1e6, 1.6e9)
    with pytest.raises(MeasureError):
        noise.band_power(freqs, np.ones_like(freqs), 1e8, 1e7)
    with pytest.raises(MeasureError):
        noise.band_power(freqs[::-1], np.ones_like(freqs), 1e6, 1e8)
    garbled = np.ones_like(freqs)
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        noise.band_power(freqs, garbled, 1e6, 1e8)


def test_split_of_white_and_flicker():
    freqs = np.logspace(6, math.log10(1.6e9), 17)
    white, flicker = noise.split_density(freqs, 1.1e-23 + 2e-17 / freqs)
    assert white == pytest.approx(1.1e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)
    white, flicker = noise.split_density(freqs, np.full_like(freqs, 5e-24))
    assert white == pytest.approx(5e-24, rel=1e-9) and flicker == pytest.approx(0, abs=1e-30)


def test_split_refuses_a_garbled_density():
    freqs = np.logspace(6, 9, 10)
    with pytest.raises(MeasureError):
        noise.split_density(freqs, np.zeros_like(freqs))
    with pytest.raises(MeasureError):
        noise.split_density(freqs[:5], np.ones(6))


def test_shift_of_one_edge_and_its_sign():
    step = 0.25e-12
    time = np.arange(0, 12 * PERIOD, step)
    delays = [0.0] * 12
    delays[6] = 0.8e-12
    wave = square_wave(time, delays)
    edges = noise.traced_edges(time, {"out": wave}, "out")["out"][1]
    shifts = noise.edge_shifts(edges, [1, 2, 3, 9, 10, 11], PERIOD)
    assert shifts[6] == pytest.approx(0.8e-12, abs=5e-15)
    assert abs(shifts[5]) < 5e-15 and abs(shifts[7]) < 5e-15
    early = square_wave(time, [-value for value in delays])
    edges = noise.traced_edges(time, {"out": early}, "out")["out"][1]
    assert noise.edge_shifts(edges, [1, 2, 3, 9, 10, 11], PERIOD)[6] == pytest.approx(-0.8e-12, abs=5e-15)


def test_the_falling_edge_does_not_move():
    step = 0.25e-12
    time = np.arange(0, 12 * PERIOD, step)
    delays = [0.0] * 12
    delays[6] = 0.8e-12
    falls = crossings(time, square_wave(time, delays), 0.0, "fall")
    shifts = noise.edge_shifts(falls, [1, 2, 3, 9, 10], PERIOD)
    assert np.max(np.abs(shifts)) < 5e-15


def test_unsettled_or_wrong_period_fails():
    edges = np.arange(12) * PERIOD + 80e-12
    drifting = edges + 1e-12 * np.arange(12) ** 2 / 10
    with pytest.raises(MeasureError):
        noise.edge_shifts(drifting, [0, 1, 2, 9, 10, 11], PERIOD)
    with pytest.raises(MeasureError):
        noise.edge_shifts(edges, [0, 1, 2, 9, 10, 11], 2 * PERIOD)
    with pytest.raises(MeasureError):
        noise.edge_shifts(edges, [0, 1], PERIOD)


def test_sensitivity_takes_off_the_upstream_shift():
    kicks = np.array([2 * PERIOD + 40e-12, 3 * PERIOD + 200e-12])
    upstream = np.arange(6) * PERIOD + 60e-12
    edges = upstream + 15e-12
    up_shifts = np.array([0, 0, 0.3e-12, 0, 0, 0])
    shifts = np.array([0, 0, 0.5e-12, 0, 0.1e-12, 0])
    phase, isf = noise.sensitivity(kicks, 0.03e-15, edges, shifts, PERIOD, upstream, up_shifts)
    assert phase == pytest.approx([35e-12, 187.5e-12])
    assert isf == pytest.approx([0.2e-12 / 0.03e-15, 0.1e-12 / 0.03e-15])
    phase, isf = noise.sensitivity(kicks, -0.03e-15, edges, shifts, PERIOD)
    assert isf[0] == pytest.approx(-0.5e-12 / 0.03e-15)
    with pytest.raises(MeasureError):
        noise.sensitivity(kicks, 0.0, edges, shifts, PERIOD)


def test_phase_weights_cover_one_period_in_any_order():
    phases = np.array([10e-12, 100e-12, 110e-12, 300e-12])
    weights = noise.phase_weights(phases, PERIOD)
    assert weights.sum() == pytest.approx(PERIOD)
    assert weights[1] == pytest.approx(50e-12)
    assert noise.phase_weights(phases[::-1], PERIOD) == pytest.approx(weights[::-1])
    with pytest.raises(MeasureError):
        noise.phase_weights([10e-12, 10e-12], PERIOD)
    with pytest.raises(MeasureError):
        noise.phase_weights([10e-12, 400e-12], PERIOD)


def test_white_jitter_of_a_known_sensitivity():
    # a sensitivity of 1e3 s/C over a tenth of the cycle under a white density of 2e-24 A^2/Hz
    phases = (np.arange(100) + 0.5) * PERIOD / 100
    isf = np.where(phases < PERIOD / 10, 1e3, 0.0)
    part = noise.jitter_density([1e6, 1e9], phases, isf, np.full(100, 2e-24), np.zeros(100), PERIOD)
    variance = 1e6 * 2e-24 / 2 * PERIOD / 10
    assert part["variance_white"] == pytest.approx(variance, rel=1e-9)
    assert part["white"][0] == pytest.approx(variance / 1.6e9, rel=1e-9)
    doubled = noise.jitter_density([1e6], phases, 2 * isf, np.full(100, 2e-24), np.zeros(100), PERIOD)
    assert doubled["variance_white"] == pytest.approx(4 * variance, rel=1e-9)
    signed = noise.jitter_density([1e6], phases, -isf, np.zeros(100), np.full(100, 1e-16), PERIOD)
    assert signed["flicker"][0] == pytest.approx((1e3 * 1e-8 * PERIOD / 10) ** 2 / 1e6, rel=1e-9)


def test_the_loop_takes_back_the_line_only_below_its_bandwidth():
    freqs = np.array([1e3, 1e12])
    whole = noise.loop_residual(freqs, 91e6, 8)
    assert whole[0] == pytest.approx(0, abs=1e-9) and whole[1] == pytest.approx(8, rel=1e-6)
    seven = noise.loop_residual(freqs, 91e6, 7)
    assert seven[0] == pytest.approx(7 / 64 + 49 / 64, rel=1e-6) and seven[1] == pytest.approx(7, rel=1e-6)
    common = noise.common_residual(np.array([1e3, 91e6, 1e12]), 91e6, 7)
    assert common[0] == pytest.approx(1, rel=1e-6) and common[1] == pytest.approx(65 / 2)
    assert common[2] == pytest.approx(64, rel=1e-6)
    with pytest.raises(MeasureError):
        noise.loop_residual(freqs, 91e6, 9)


def test_phase_noise_of_a_known_density():
    # 1e-30 s^2/Hz on 3.2 GHz: (2 pi 3.2e9)^2 1e-30 / 2
    assert noise.phase_noise_dbc([1e6], [1e-30], 3.2e9)[0] == pytest.approx(
        10 * math.log10((2 * math.pi * 3.2e9) ** 2 * 1e-30 / 2))


def test_traced_edges_follow_the_path():
    step = 0.25e-12
    time = np.arange(0, 6 * PERIOD, step)
    first = square_wave(time, [0.0] * 6)
    second = -square_wave(time - 30e-12, [0.0] * 6)
    found = noise.traced_edges(time, {"a": first, "b": second}, "b")
    assert found["a"][0] == "fall"
    swapped = noise.traced_edges(time, {"a": -first, "b": second}, "b")
    assert swapped["a"][0] == "rise"


def test_report_sums_blocks_in_quadrature():
    freqs = np.logspace(6, math.log10(1.6e9), 50)
    densities = {(group, source): np.zeros_like(freqs) for group in budget.GROUPS for source in ("white", "flicker")}
    densities[("line", "white")] = np.full_like(freqs, (3e-12) ** 2 / (1.6e9 - 1e6))
    densities[("buffer", "white")] = np.full_like(freqs, (4e-12) ** 2 / (1.6e9 - 1e6))
    text, figures = budget.report({"freqs": freqs, "densities": densities, "band": 2, "vd": 0.0,
                                   "stage_delay": 19.5e-12}, "tt_0p70v_25c")
    assert figures["rj_ps"] == pytest.approx(5.0, rel=1e-6)
    assert figures["rj_line_ps"] == pytest.approx(3.0, rel=1e-6)
    assert "estimate" in text
    # no flicker: ten times none is none
    assert figures["rj_flicker_x10_ps"] == pytest.approx(5.0, rel=1e-6)


def test_report_scales_only_the_flicker_share():
    freqs = np.logspace(6, math.log10(1.6e9), 50)
    densities = {(group, source): np.zeros_like(freqs) for group in budget.GROUPS for source in ("white", "flicker")}
    densities[("line", "white")] = np.full_like(freqs, (3e-12) ** 2 / (1.6e9 - 1e6))
    densities[("bias", "flicker")] = np.full_like(freqs, (1e-12) ** 2 / (1.6e9 - 1e6))
    text, figures = budget.report({"freqs": freqs, "densities": densities, "band": 2, "vd": 0.0,
                                   "stage_delay": 19.5e-12}, "tt_0p70v_25c")
    assert figures["rj_flicker_ps"] == pytest.approx(1.0, rel=1e-6)
    assert figures["rj_ps"] == pytest.approx(10 ** 0.5, rel=1e-6)
    assert figures["rj_flicker_x10_ps"] == pytest.approx(19 ** 0.5, rel=1e-6)
    assert "empty noise section" in text


def test_noise_files_of_a_run():
    data = np.loadtxt(CASES / "noise_cell.txt", ndmin=2)
    white, flicker = noise.split_density(data[:, 0], data[:, 1] ** 2)
    assert math.sqrt(white) == pytest.approx(3.35e-12, rel=0.01)
    assert flicker > 0
    with pytest.raises(ValueError):
        np.loadtxt(CASES / "noise_garbled.txt", ndmin=2)


def path_waves(delays_ps):
    """Waves of the path nodes, each a clock delayed by its own amount."""
    from measure.waves import Waves
    time = np.arange(0, 3 * PERIOD, 0.25e-12)
    vectors = {}
    for (node, _), delay in zip(budget.PATH, delays_ps):
        wave = square_wave(time - delay * 1e-12, [0.0] * 4)
        vectors[node + "p"], vectors[node + "n"] = wave / 2, -wave / 2
    return Waves(time, vectors)


def test_kicks_come_more_than_a_period_apart():
    waves = path_waves([0, 19, 40, 55, 75, 80])
    times = np.array(budget.kick_times(waves))
    assert budget.MIN_KICKS <= len(times) <= budget.MAX_KICKS
    assert np.all(np.diff(times) > PERIOD)
    phases = times % PERIOD
    edge = PERIOD / 4 + 80e-12
    assert np.sum((phases > edge - budget.DENSE_SPAN) & (phases <= edge)) >= 7


def test_sections_keep_one_block():
    text = "* title\n.param a=1\n\n* idle inputs\nv1 a 0 1\n\n* receiver\nx1 a b\n\n* line stage\nx2 b c\n\n* run\n.end\n"
    kept = budget.sections(text, ["line stage"])
    assert "x2 b c" in kept and "x1 a b" not in kept and "v1 a 0 1" in kept and ".end" in kept
    with pytest.raises(budget.BenchError):
        budget.sections(text, ["output buffer"])


def test_a_failed_simulation_ends_the_bench_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /opt/pdk/nokit/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"
                      ".param res_scale=1.0\n.param cap_scale=1.0\n.param wire_scale=1.0\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "budget.py"), "--corner", "tt", "--header",
                          str(header), "--out", str(tmp_path / "run")], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "ngspice failed" in run.stderr
    assert "rj_ps" not in run.stdout


def test_next_edge_after_a_kick_just_behind_an_edge():
    edges = np.arange(10) * PERIOD
    edges[4] += 2e-12
    kicks = [3 * PERIOD + 1e-15, 5.5 * PERIOD]
    assert list(noise.next_edges(kicks, edges, PERIOD)) == [4, 6]


def test_a_missing_edge_after_a_kick_fails():
    edges = np.delete(np.arange(10) * PERIOD, 4)
    with pytest.raises(MeasureError):
        noise.next_edges([3.5 * PERIOD], edges, PERIOD)
    with pytest.raises(MeasureError):
        noise.next_edges([9.5 * PERIOD], np.arange(10) * PERIOD, PERIOD)


def test_a_kick_just_after_an_edge_takes_the_whole_period():
    edges = np.arange(10) * PERIOD
    edges[4] += 5e-15
    shifts = np.zeros(10)
    phase, _ = noise.sensitivity([3 * PERIOD + 1e-15, 5.5 * PERIOD], 1e-16, edges, shifts, PERIOD)
    assert phase == pytest.approx([PERIOD, PERIOD / 2])
    assert noise.phase_weights(phase, PERIOD) == pytest.approx([PERIOD / 2, PERIOD / 2])
