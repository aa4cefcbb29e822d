import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import reset as reset_bench  # noqa: E402

PERIOD_PS = 1250
FILE_LIST = ROOT / "rtl" / "strobe_ctrl.f"
TESTBENCH = ROOT / "tests" / "rtl" / "strobe_ctrl_tb.sv"

CODE, MODE, TRIM_OVERRIDE, TRIM_BAND0, LOCK_COUNT, LOSS_COUNT = 0x0, 0x1, 0x2, 0x3, 0x9, 0xA
STATUS, APPLIED_CODE, RC_COUNT = 0xB, 0xC, 0xD
ENABLE, BAND_OVERRIDE, USE_TRIM_OVERRIDE, RELOCK, TRACK_START = 0x01, 0x02, 0x20, 0x40, 0x80
TRIM_BAND_RESET = [47, 51, 70, 96, 126, 189]

FIELDS = ["cycle", "rc_start", "force_slow", "force_fast", "band_therm", "trim", "lock", "lock_lost", "cal_fail",
          "odd_sel", "even_sel", "weight", "status", "applied", "rc_count", "early", "late", "rc_done"]

# codes worked out by hand from the Code section of the architecture: (odd_sel, even_sel, weight)
KNOWN_CODES = {
    0: (0b000, 0b000, 0b00000000),
    18: (0b001, 0b001, 0b00000011),
    29: (0b001, 0b010, 0b00000111),
    64: (0b100, 0b100, 0b00000000),
    121: (0b111, 0b000, 0b01111111),
    127: (0b111, 0b000, 0b00000001),
}


def mapping(code):
    phase, step = code >> 3, code & 7
    if phase % 2 == 0:
        even, odd, units = phase, (phase + 1) % 16, step
    else:
        odd, even, units = phase, (phase + 1) % 16, 8 - step

    def select(p):
        return (p >= 8) << 2 | (p % 8) // 2

    return select(odd), select(even), (1 << units) - 1


def expected_trim(rc_count, scale):
    return min(31, max(0, ((rc_count * scale + 64) >> 7) - 8))


def band_of(trace):
    return bin(trace["band_therm"]).count("1")


def outputs(trace):
    return trace["odd_sel"], trace["even_sel"], trace["weight"]


class Run:
    def __init__(self, text):
        self.traces = []
        self.reads = []
        ended = False
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "trace":
                if len(words) != len(FIELDS) + 1:
                    raise ValueError(f"garbled trace line: {line}")
                self.traces.append(dict(zip(FIELDS, map(int, words[1:]))))
            elif words[0] == "read":
                if len(words) != 3:
                    raise ValueError(f"garbled read line: {line}")
                self.reads.append(int(words[2]))
            elif words[0] == "error":
                raise ValueError(line)
            elif line.strip() == "script end":
                ended = True
        if not ended:
            raise ValueError("the testbench did not reach the end of its script")

    def first(self, condition, after=0):
        for trace in self.traces:
            if trace["cycle"] >= after and condition(trace):
                return trace
        raise AssertionError("no trace meets the condition")

    def at(self, cycle):
        return next(trace for trace in self.traces if trace["cycle"] == cycle)


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    image = folder / "strobe_ctrl_tb.vvp"
    sources = [str(ROOT / line.strip()) for line in FILE_LIST.read_text().splitlines() if line.strip()]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "strobe_ctrl_tb", *sources,
                               str(TESTBENCH)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    scripts = iter(range(1000))

    def run(lines):
        script = folder / f"script_{next(scripts)}.txt"
        script.write_text("\n".join(lines + ["end"]) + "\n")
        simulated = subprocess.run(["vvp", "-n", str(image), f"+script={script}"], capture_output=True, text=True)
        assert simulated.returncode == 0, simulated.stderr
        return Run(simulated.stdout)

    return run


def write(address, value):
    return f"write {address} {value}"


def check_steps(run):
    """Weight and a select never change on one edge, and a select changes only while its tree is idle."""
    for before, after in zip(run.traces, run.traces[1:]):
        odd_moved = before["odd_sel"] != after["odd_sel"]
        even_moved = before["even_sel"] != after["even_sel"]
        weight_moved = before["weight"] != after["weight"]
        assert not (weight_moved and (odd_moved or even_moved)), (before, after)
        assert not odd_moved or before["weight"] == 0x00, (before, after)
        assert not even_moved or before["weight"] == 0xFF, (before, after)
        assert (after["applied"] - before["applied"]) % 128 in (0, 1, 127), (before, after)
        if before["applied"] != after["applied"]:
            assert outputs(after) == mapping(after["applied"]), after


def states(run, after=0):
    """Distinct successive (odd_sel, even_sel, weight, applied) from a cycle on."""
    found = []
    for trace in run.traces:
        if trace["cycle"] >= after:
            state = (*outputs(trace), trace["applied"])
            if not found or found[-1] != state:
                found.append(state)
    return found


def test_reference_mapping_matches_hand_codes():
    for code, expected in KNOWN_CODES.items():
        assert mapping(code) == expected, code


def test_known_codes(simulate):
    lines = ["reset"]
    for code in KNOWN_CODES:
        lines += [write(CODE, code), "run 80"]
    run = simulate(lines)
    settled = [trace for trace in run.traces if trace["applied"] in KNOWN_CODES]
    for code, expected in KNOWN_CODES.items():
        last = [trace for trace in settled if trace["applied"] == code][-1]
        assert outputs(last) == expected, code
    check_steps(run)


def test_every_code(simulate):
    run = simulate(["reset", write(CODE, 63), "run 80", write(CODE, 127), "run 80", write(CODE, 0), "run 10"])
    seen = {trace["applied"] for trace in run.traces if outputs(trace) == mapping(trace["applied"])}
    assert seen == set(range(128))
    assert run.traces[-1]["applied"] == 0
    check_steps(run)


def test_step_into_zero_step_going_up(simulate):
    run = simulate(["reset", write(CODE, 7), "run 20", write(CODE, 8), "run 6"])
    start = run.first(lambda t: t["applied"] == 7)["cycle"]
    assert states(run, start) == [(0, 0, 0x7F, 7), (0, 0, 0xFF, 7), (0, 1, 0xFF, 8)]
    weight_edge = run.first(lambda t: t["weight"] == 0xFF)["cycle"]
    select_edge = run.first(lambda t: t["applied"] == 8)["cycle"]
    assert select_edge == weight_edge + 1


def test_step_out_of_zero_step_going_down(simulate):
    run = simulate(["reset", write(CODE, 8), "run 20", write(CODE, 7), "run 6"])
    start = run.first(lambda t: t["applied"] == 8)["cycle"]
    assert states(run, start) == [(0, 1, 0xFF, 8), (0, 0, 0xFF, 8), (0, 0, 0x7F, 7)]
    select_edge = run.first(lambda t: t["even_sel"] == 0, after=start)["cycle"]
    weight_edge = run.first(lambda t: t["applied"] == 7, after=start)["cycle"]
    assert weight_edge == select_edge + 1


def test_step_between_zero_and_one_takes_one_cycle(simulate):
    run = simulate(["reset", write(CODE, 16), "run 30", write(CODE, 17), "run 3", write(CODE, 16), "run 3"])
    start = run.first(lambda t: t["applied"] == 16)["cycle"]
    assert states(run, start) == [(1, 1, 0x00, 16), (1, 1, 0x01, 17), (1, 1, 0x00, 16)]


def test_wrap(simulate):
    run = simulate(["reset", write(CODE, 127), "run 4", write(CODE, 0), "run 4"])
    assert states(run) == [(0, 0, 0x00, 0), (7, 0, 0x00, 0), (7, 0, 0x01, 127), (7, 0, 0x00, 127), (0, 0, 0x00, 0)]
    check_steps(run)


@pytest.mark.parametrize("target, first", [(64, 1), (65, 127), (63, 1), (1, 1), (127, 127)])
def test_shorter_way_round(simulate, target, first):
    run = simulate(["reset", write(CODE, target), "run 5"])
    assert run.first(lambda t: t["applied"] != 0)["applied"] == first


def test_random_walk(simulate):
    generator = random.Random(7)
    lines = ["reset"]
    targets = []
    for _ in range(12):
        target = generator.randrange(128)
        targets.append(target)
        lines += [write(CODE, target), f"run {generator.choice([3, 20, 90])}"]
    lines += ["run 90"]
    run = simulate(lines)
    check_steps(run)
    assert run.traces[-1]["applied"] == targets[-1]
    assert outputs(run.traces[-1]) == mapping(targets[-1])


def test_register_reset_values(simulate):
    run = simulate(["reset"] + [f"read {address}" for address in range(16)])
    assert run.reads == [0, 0, 31] + TRIM_BAND_RESET + [32, 8, 0, 0, 0, 0, 0]


def test_register_fields_and_read_only(simulate):
    lines = ["reset"]
    lines += [write(address, 0xFF) for address in range(16) if address not in (CODE, MODE)]
    lines += [write(CODE, 0x80), write(MODE, 0xFE)]
    lines += [f"read {address}" for address in range(16)]
    lines += [write(CODE, 0xFF), f"read {CODE}"]
    run = simulate(lines)
    assert run.reads == [0x00, 0xFE, 0x1F] + [0xFF] * 6 + [0x3F, 0x0F, 0, 0, 0, 0, 0, 0x7F]


def test_trim_band_read_back(simulate):
    values = [0x80, 0x41, 0xC2, 0x23, 0xA4, 0x7F]
    lines = ["reset"] + [write(TRIM_BAND0 + band, value) for band, value in enumerate(values)]
    lines += [f"read {address}" for address in range(TRIM_OVERRIDE, LOCK_COUNT + 1)]
    run = simulate(lines)
    assert run.reads == [31] + values + [32]


def track_start(lock_count, inputs, band=2, trim=5, extra=()):
    return ["reset", write(LOCK_COUNT, lock_count), write(TRIM_OVERRIDE, trim), f"fixed {inputs}", *extra,
            write(MODE, ENABLE | TRACK_START | band << 2), "run 120"]


def released(run, after=0):
    return run.first(lambda t: t["force_slow"] == 0 and t["force_fast"] == 0, after)


def search_start(run, after=0):
    return run.first(lambda t: t["force_slow"] == 1 and t["force_fast"] == 0, after)["cycle"]


def rc_rise(run, after=0):
    return run.first(lambda t: t["rc_start"] == 1, after)["cycle"]


def rc_high(run):
    return [t["cycle"] for t in run.traces if t["rc_start"] == 1]


def test_track_start(simulate):
    run = simulate(track_start(8, "0 0", band=4, trim=19))
    release = released(run)
    assert band_of(release) == 4 and release["trim"] == 19
    assert release["rc_start"] == 0 and release["status"] >> 6 == 0
    assert max(t["rc_start"] for t in run.traces) == 0
    assert max(t["status"] >> 6 for t in run.traces) == 0


@pytest.mark.parametrize("lock_count, cycles", [(0, 1), (1, 1), (2, 2), (8, 8), (63, 63)])
def test_lock_count(simulate, lock_count, cycles):
    run = simulate(track_start(lock_count, "0 0"))
    release = released(run)["cycle"]
    lock = run.first(lambda t: t["lock"] == 1)["cycle"]
    assert lock - release == cycles
    assert run.at(lock)["status"] & 1 == 1


@pytest.mark.parametrize("lock_count, cycles", [(0, 33), (1, 33), (8, 40), (63, 95)])
def test_lock_timeout(simulate, lock_count, cycles):
    run = simulate(track_start(lock_count, "1 0") + ["run 40", write(MODE, 0), "run 2"])
    release = released(run)["cycle"]
    failed = run.first(lambda t: t["cal_fail"] == 1)
    assert failed["cycle"] - release == cycles
    assert failed["force_slow"] == 1 and failed["force_fast"] == 1 and failed["lock"] == 0
    assert failed["status"] & 0b100
    assert run.traces[-1]["cal_fail"] == 0


@pytest.mark.parametrize("loss_count, cycles", [(0, 1), (1, 1), (8, 8), (15, 15)])
def test_loss_count(simulate, loss_count, cycles):
    run = simulate(track_start(1, "0 0", extra=[write(LOSS_COUNT, loss_count)])
                   + ["fixed 1 0", "run 30", "fixed 0 0", "run 10", write(MODE, 0), "run 2"])
    lock = run.first(lambda t: t["lock"] == 1)["cycle"]
    first_out = run.first(lambda t: t["early"] == 1, after=lock)["cycle"]
    lost = run.first(lambda t: t["lock_lost"] == 1)
    # two cycles of synchroniser between the early input and the count
    assert lost["cycle"] - first_out == cycles + 2
    assert lost["lock"] == 0 and lost["status"] & 0b11 == 0b10
    relocked = run.first(lambda t: t["lock"] == 1, after=lost["cycle"])
    assert relocked["lock_lost"] == 1 and relocked["force_slow"] == 0 and relocked["rc_start"] == 0
    assert relocked["cal_fail"] == 0
    assert run.traces[-1]["lock_lost"] == 0 and run.traces[-1]["lock"] == 0


def test_relock_starts_a_search(simulate):
    run = simulate(["reset", write(LOCK_COUNT, 1), write(LOSS_COUNT, 1), "fixed 0 0",
                    write(MODE, ENABLE | TRACK_START | RELOCK | 3 << 2), "run 20", "fixed 1 0", "run 30"])
    lost = run.first(lambda t: t["lock_lost"] == 1)
    assert lost["rc_start"] == 0 and lost["force_slow"] == 1 and lost["force_fast"] == 0
    assert band_of(lost) == 0 and lost["status"] >> 6 == 1
    assert search_start(run) == lost["cycle"]
    assert rc_rise(run) - lost["cycle"] == 16
    first_test = run.at(lost["cycle"] + 16)
    assert band_of(first_test) == 1 and first_test["force_slow"] == 1 and first_test["force_fast"] == 0


def test_relock_repeats_the_search_and_the_count(simulate):
    run = simulate(["reset", f"rc {round(30.5 * PERIOD_PS)}", "line 2 3", write(LOCK_COUNT, 1), write(LOSS_COUNT, 1),
                    write(MODE, ENABLE | RELOCK), "run 100", "fixed 1 0", "run 4", "line 2 3", "run 120"])
    start = search_start(run)
    release = released(run)
    assert release["cycle"] - start == 80 and band_of(release) == 3 and release["trim"] == 15
    lock = run.first(lambda t: t["lock"] == 1)["cycle"]
    lost = run.first(lambda t: t["lock_lost"] == 1)["cycle"]
    assert release["cycle"] < lock < lost
    assert search_start(run, after=release["cycle"]) == lost
    assert rc_high(run) == list(range(start + 16, release["cycle"])) + list(range(lost + 16, lost + 80))
    again = released(run, after=lost)
    assert again["cycle"] - lost == 80 and band_of(again) == 3
    assert again["rc_count"] == 31 and again["trim"] == 15 and again["lock_lost"] == 1 and again["cal_fail"] == 0
    assert {t["trim"] for t in run.traces if release["cycle"] <= t["cycle"] <= again["cycle"]} == {15}


def search(late_band, early_band, override=None, rc_cycles=30.5, extra=(), mode=0, run=200):
    value = ENABLE | mode
    if override is not None:
        value |= BAND_OVERRIDE | override << 2
    return ["reset", f"rc {round(rc_cycles * PERIOD_PS)}", f"line {late_band} {early_band}", *extra,
            write(MODE, value), f"run {run}"]


# a count of 24 keeps every reset scale clear of the trim clamps
@pytest.mark.parametrize("late_band, early_band, override, kept, cycles, trim", [
    (0, 0, None, 0, 48, 1),
    (2, 3, None, 3, 80, 10),
    (2, 2, None, 2, 80, 5),
    (4, 5, None, 5, 112, 27),
    (5, 5, None, 5, 112, 27),
    (2, 5, 3, 3, 43, 10),
    (5, 5, 7, 5, 43, 27),
])
def test_band_kept(simulate, late_band, early_band, override, kept, cycles, trim):
    assert expected_trim(24, TRIM_BAND_RESET[kept]) == trim
    run = simulate(search(late_band, early_band, override, rc_cycles=23.5))
    start = search_start(run)
    assert run.at(start)["trim"] == 31
    release = released(run)
    assert release["cycle"] - start == cycles
    assert band_of(release) == kept and (release["status"] >> 3) & 7 == kept
    assert release["rc_start"] == 0 and release["status"] >> 6 == 0 and release["cal_fail"] == 0
    assert release["rc_count"] == 24
    assert release["trim"] == trim
    assert rc_high(run) == list(range(start + 16, release["cycle"]))
    assert run.first(lambda t: t["lock"] == 1)["cycle"] > release["cycle"]
    busy = [t for t in run.traces if t["status"] >> 6]
    assert busy[0]["cycle"] == start and busy[-1]["cycle"] == release["cycle"] - 1


@pytest.mark.parametrize("late_band, early_band, kept", [(2, 3, 3), (2, 2, 2)])
def test_kept_band_scale(simulate, late_band, early_band, kept):
    scales = [0] * 6
    scales[kept] = 200
    extra = [write(TRIM_BAND0 + band, scale) for band, scale in enumerate(scales)]
    run = simulate(search(late_band, early_band, rc_cycles=19.5, extra=extra))
    release = released(run)
    assert band_of(release) == kept and release["rc_count"] == 20
    assert release["trim"] == 23


@pytest.mark.parametrize("late_band, early_band, override, cycles", [
    (6, 5, None, 96),
    (2, 1, None, 64),
    (3, 5, 1, 16),
    (1, 0, 1, 32),
])
def test_band_search_fails(simulate, late_band, early_band, override, cycles):
    run = simulate(search(late_band, early_band, override) + [write(MODE, 0), "run 2"])
    start = search_start(run)
    failed = run.first(lambda t: t["cal_fail"] == 1)
    assert failed["cycle"] - start == cycles
    assert failed["force_slow"] == 1 and failed["force_fast"] == 1
    assert failed["rc_start"] == 0 and failed["lock"] == 0 and failed["status"] >> 6 == 0
    assert rc_high(run) == list(range(start + 16, failed["cycle"]))
    assert max(t["lock"] for t in run.traces) == 0
    last = run.traces[-1]
    assert last["cal_fail"] == 0 and last["force_slow"] == 1 and last["force_fast"] == 1


def test_search_timeline(simulate):
    run = simulate(search(2, 3))
    start = search_start(run)
    timeline = []
    for trace in run.traces:
        if trace["cycle"] >= start:
            state = (band_of(trace), trace["force_slow"], trace["force_fast"], trace["rc_start"])
            if not timeline or timeline[-1][1] != state:
                timeline.append((trace["cycle"] - start, state))
    assert timeline == [(0, (0, 1, 0, 0)), (16, (1, 1, 0, 1)), (32, (2, 1, 0, 1)), (48, (2, 0, 1, 1)),
                        (64, (3, 0, 1, 1)), (80, (3, 0, 0, 0))]


@pytest.mark.parametrize("first, count, late", [(8, 5, True), (7, 5, False), (11, 5, True), (12, 5, False),
                                                (8, 4, False), (8, 8, True)])
def test_late_majority(simulate, first, count, late):
    """Late is held high on count edges from edge first after the MODE write; the samples are edges 8 to 15."""
    lines = ["reset", "rc 20000", "fixed 0 0", write(MODE, ENABLE | BAND_OVERRIDE), f"run {first}", "fixed 0 1",
             f"run {count}", "fixed 0 0", "run 30"]
    run = simulate(lines)
    start = search_start(run)
    after_test = run.at(start + 16)
    if late:
        assert after_test["force_fast"] == 1 and after_test["force_slow"] == 0 and after_test["cal_fail"] == 0
    else:
        assert after_test["cal_fail"] == 1


@pytest.mark.parametrize("rc_cycles, scale, count, trim, cycles", [
    (30.5, 64, 31, 8, 50),
    (30.5, 148, 31, 28, 50),
    (12.5, 84, 13, 1, 32),
    (15.5, 252, 16, 24, 35),
    (125.5, 64, 126, 31, 145),
    (7.5, 64, 8, 0, 32),
    (9.5, 255, 10, 12, 32),
    (19.5, 99, 20, 7, 39),
    (19.5, 100, 20, 8, 39),
    (19.5, 200, 20, 23, 39),
    (38.5, 128, 39, 31, 58),
    (39.5, 128, 40, 31, 59),
])
def test_rc_count_and_trim(simulate, rc_cycles, scale, count, trim, cycles):
    assert expected_trim(count, scale) == trim
    run = simulate(search(0, 0, 0, rc_cycles=rc_cycles, extra=[write(TRIM_BAND0, scale)]))
    start = search_start(run)
    release = released(run)
    assert release["rc_count"] == count
    assert release["trim"] == trim
    assert release["cycle"] - start == cycles
    assert rc_high(run) == list(range(start + 16, release["cycle"]))
    waiting = [t for t in run.traces if start + 32 <= t["cycle"] < release["cycle"]]
    assert all(t["force_slow"] == 0 and t["force_fast"] == 1 for t in waiting)


@pytest.mark.parametrize("rc_cycles, cycles, count", [(126.5, 130, 127), (None, 130, 127), (0.5, 4, 1), (6.5, 10, 7)])
def test_rc_count_fails(simulate, rc_cycles, cycles, count):
    lines = search(0, 0, 0, rc_cycles=rc_cycles or 0)
    if rc_cycles is None:
        lines[1] = "rc -1"
    run = simulate(lines)
    start = search_start(run)
    failed = run.first(lambda t: t["cal_fail"] == 1)
    assert rc_rise(run) - start == 16
    assert failed["cycle"] - start == 16 + cycles
    assert failed["rc_count"] == count
    assert failed["rc_start"] == 0 and failed["force_slow"] == 1 and failed["force_fast"] == 1
    assert not any(t["force_slow"] == 0 and t["force_fast"] == 0 for t in run.traces)


def test_rc_done_already_high(simulate):
    run = simulate(search(0, 0, 0, extra=["held 1"]))
    start = search_start(run)
    failed = run.first(lambda t: t["cal_fail"] == 1)
    assert rc_rise(run) - start == 16
    assert failed["cycle"] - start == 18
    assert failed["rc_count"] < 8
    assert failed["rc_start"] == 0 and failed["force_slow"] == 1 and failed["force_fast"] == 1
    assert not any(t["force_slow"] == 0 and t["force_fast"] == 0 for t in run.traces)


@pytest.mark.parametrize("fault", ["rc -1", "held 1"])
def test_search_after_failed_count(simulate, fault):
    lines = search(0, 0, 0, extra=[fault])
    lines += [write(MODE, 0), "run 4", "held 0", f"rc {round(20.5 * PERIOD_PS)}", write(TRIM_BAND0, 64),
              write(MODE, ENABLE | BAND_OVERRIDE),
              "run 80"]
    run = simulate(lines)
    failed = run.first(lambda t: t["cal_fail"] == 1)["cycle"]
    cleared = run.first(lambda t: t["cal_fail"] == 0, after=failed)["cycle"]
    start = search_start(run, after=cleared)
    release = released(run, after=start)
    assert rc_rise(run, after=start) - start == 16
    assert release["cycle"] - start == 40
    assert release["rc_count"] == 21 and release["trim"] == 3
    assert max(t["cal_fail"] for t in run.traces if t["cycle"] >= cleared) == 0


def test_enable_cleared_during_count(simulate):
    run = simulate(search(0, 0, 0, rc_cycles=40.5, run=30)
                   + [write(MODE, 0), "run 3", write(TRIM_BAND0, 64), write(MODE, ENABLE | BAND_OVERRIDE), "run 80"])
    start = search_start(run)
    cleared = run.first(lambda t: t["status"] >> 6 == 0, after=start)
    assert cleared["rc_start"] == 0 and cleared["force_slow"] == 1 and cleared["force_fast"] == 1
    again = search_start(run, after=cleared["cycle"])
    release = released(run)
    assert rc_high(run) == list(range(start + 16, cleared["cycle"])) + list(range(again + 16, release["cycle"]))
    assert release["cycle"] - again == 60
    assert release["rc_count"] == 41 and release["trim"] == 13 and release["cal_fail"] == 0


def test_trim_override(simulate):
    run = simulate(search(2, 3, mode=USE_TRIM_OVERRIDE, extra=[write(TRIM_OVERRIDE, 3)]))
    start = search_start(run)
    release = released(run)
    assert band_of(release) == 3 and release["trim"] == 3
    assert release["cycle"] - start == 80 and release["rc_count"] == 31
    assert rc_high(run) == list(range(start + 16, release["cycle"]))


def test_run_rejects_garbled_output():
    with pytest.raises(ValueError):
        Run("trace 1 2 3\nscript end\n")
    with pytest.raises(ValueError):
        Run("trace " + " ".join(["1"] * len(FIELDS)) + "\n")
    with pytest.raises(ValueError):
        Run("error unknown command x\nscript end\n")


RESET_OUTPUT = """unknown lock[0] at reset before any clock edge
unknown reg_rdata@11[0] at reset before any clock edge
checks = 225
unknown_bits = 2
reset test end
"""


def test_reset_parse_known_answer():
    unknown, findings = reset_bench.parse(RESET_OUTPUT)
    assert unknown == 2
    assert findings[0].startswith("unknown lock[0]")


@pytest.mark.parametrize("text", [
    "",
    RESET_OUTPUT.replace("reset test end\n", ""),
    RESET_OUTPUT.replace("unknown_bits = 2", "unknown_bits = two"),
    RESET_OUTPUT.replace("unknown_bits = 2", "unknown_bits = 3"),
    RESET_OUTPUT.replace("checks = 225", "checks = 0"),
    RESET_OUTPUT.replace("checks = 225\n", ""),
])
def test_reset_parse_rejects(text):
    with pytest.raises(reset_bench.ResetTestError):
        reset_bench.parse(text)


def run_reset_bench(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(root / "benches" / "reset.py")], capture_output=True, text=True,
                          env=environment)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if line.count("=") == 1)}


def test_reset_bench(tmp_path):
    run = run_reset_bench(ROOT, tmp_path)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["unknown_outputs"] == 0
    assert found["cpu_seconds"] > 0


def test_reset_bench_catches_unreset_register(tmp_path):
    copy = tmp_path / "copy"
    for folder in ["rtl", "benches", "tests/reset"]:
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / "reset" / "unreset_lock.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    run = run_reset_bench(copy, tmp_path / "run")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["unknown_outputs"] > 0
    assert "unknown lock[0]" in run.stdout


def test_reset_bench_fails_on_broken_source(tmp_path):
    copy = tmp_path / "copy"
    for folder in ["rtl", "benches", "tests/reset"]:
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    with open(copy / "rtl" / "trim_calc.sv", "a") as source:
        source.write("module broken (\n")
    run = run_reset_bench(copy, tmp_path / "run")
    assert run.returncode != 0
    assert "unknown_outputs" not in run.stdout
