#!/usr/bin/env python3
"""Self-checking bench of the logic strobe_ctrl, closed around the real-number model with nominal parameters."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import ADDRESS, BAND_OVERRIDE, ENABLE, RELOCK, TRACK_START, TRIM_OVERRIDE, ModelError  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model" / "nominal.json"
REFERENCES = [1.6e9, 2.0e9, 2.4e9, 2.8e9, 3.2e9]
TRIM_BAND = [3, 4, 5, 6, 7, 8]
LOCK_BUDGET = 1024
RC_STUCK_PS = 1e9
RC_SHORT_CYCLES = 4.5
ZERO_BEYOND_WINDOW_PS = 20.0


def nominal(**changes):
    """Parameters of the model from the nominal design values, with entries replaced where a case needs it."""
    data = model.read_json(NOMINAL, "nominal parameters")
    line, pump = model.check_line(data["line"]), model.check_pump(data["pump"])
    rc, window = model.check_rc(data["rc"]), model.check_window(data["window"])
    parameters = model.fit(line, pump, rc, window)
    for name, values in changes.items():
        if name not in parameters:
            raise ModelError(f"no parameter {name}")
        parameters[name] = values
    return parameters, line, window


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.seen = []

    def check(self, what, condition, detail=""):
        self.checks.append((what, bool(condition), detail))
        return bool(condition)

    def failures(self):
        return [(what, detail) for what, passed, detail in self.checks if not passed]

    def no_assertions(self, run, allowed="", between=(0, 0)):
        """Every model assertion fails the case, except one that the stimulus provokes, within its cycles."""
        unexpected = [line for cycle, line in run.assertions
                      if not (allowed and allowed in line and between[0] <= cycle <= between[1])]
        self.check("no model assertion", not unexpected, unexpected[0] if unexpected else "")


# the search rule, worked from the line table and the window alone

def window_flags(delay_ps, period_ps, window):
    # end edge against the complement of tap0, folded into one period
    error = delay_ps % period_ps - period_ps / 2
    return error < window["early_ps"], error > window["late_ps"]


def rule_band(line, window, fref, override=None):
    """Band that the search keeps at fref, or None where it fails."""
    period = 1e12 / fref

    def late(band):
        return window_flags(line["bands"][band]["rail_delay_ps"]["slow"], period, window)[1]

    def early(band):
        return window_flags(line["bands"][band]["rail_delay_ps"]["fast"], period, window)[0]

    if override is not None:
        return override if late(override) and early(override) else None
    for band in range(model.BANDS):
        if late(band):
            if not early(band):
                return None
            return band + 1 if band + 1 < model.BANDS and early(band + 1) else band
    return None


def expected_trim(rc_count, scale):
    return min(31, max(0, ((rc_count * scale + 64) >> 7) - 8))


def read_all(*names):
    return [f"read {ADDRESS[name] if isinstance(name, str) else name}" for name in names]


def reads(run, address):
    return [int(event[2]) for event in run.events if event[0] == "read" and event[1] == str(address)]


def first(records, condition, start=0):
    return next((index for index in range(start, len(records)) if condition(records[index])), None)


def released(record):
    return record["rst_n"] and not record["force_slow"] and not record["force_fast"]


def held(record):
    return record["force_slow"] and record["force_fast"]


def start(fref, writes=(), lock_count=None):
    commands = [f"fref {fref:.12g}", "trace 1", "reset 4", "preset 0", "run 2"]
    if lock_count is not None:
        commands.append(f"write {ADDRESS['lock_count']} {lock_count}")
    return commands + [f"write {address} {data}" for address, data in writes]


# cases

def cold_start(binary, fref):
    case = Case(f"cold_start_{fref / 1e9:.1f}".replace(".", "g"))
    parameters, line, window = nominal()
    commands = (start(fref) + [f"write {ADDRESS['mode']} {ENABLE}", "run 3", "read 11", f"until lock 1 {LOCK_BUDGET}",
                               "run 8", "read 11", "read 13"] + [f"read {address}" for address in TRIM_BAND])
    run = model.simulate(binary, parameters, commands, case.name)
    result = model.outcome(run)
    status = reads(run, ADDRESS["status"])
    expected = rule_band(line, window, fref)
    case.check("busy during the search", len(status) == 2 and status[0] >> 6 & 1, f"status {status}")
    case.check("lock within 1,024 reference cycles", result["lock_cycles"] is not None
               and result["lock_cycles"] <= LOCK_BUDGET, f"lock_cycles {result['lock_cycles']}")
    case.check("band of the search rule", result["band"] == expected, f"kept {result['band']}, rule {expected}")
    case.check("status after lock", len(status) == 2 and status[1] & 0b1000111 == 1
               and status[1] >> 3 & 7 == result["band"], f"status {status}")
    rc_count = reads(run, ADDRESS["rc_count"])[-1]
    counted = parameters["rc.t_rc_ps"][0] / (4e12 / fref)
    case.check("rc count of one time constant", abs(rc_count - counted) <= 1.0, f"{rc_count} against {counted:.2f}")
    scales = [reads(run, address)[-1] for address in TRIM_BAND]
    if result["band"] is not None:
        trim = expected_trim(rc_count, scales[result["band"]])
        case.check("trim from the rc count", result["trim"] == trim, f"trim {result['trim']}, formula {trim}")
    last = run.logic[-1]
    case.check("locked within the window", abs(last["error_deg"]) * 1e12 / fref / 360 < window["late_ps"],
               f"{last['error_deg']:.3f} deg")
    case.check("no calibration failure", not result["cal_fail"])
    case.no_assertions(run)
    return case


def band_fail(binary):
    case = Case("band_fail")
    parameters, line, window = nominal()
    for fref, label in ((0.5e9, "below every band"), (6e9, "above every band")):
        commands = start(fref) + [f"write {ADDRESS['mode']} {ENABLE}", "until cal_fail 1 200", "run 40", "read 11",
                                  f"write {ADDRESS['mode']} 0", "run 2", "read 11"]
        run = model.simulate(binary, parameters, commands, "band_fail")
        case.check(f"{label}: the rule keeps no band", rule_band(line, window, fref) is None)
        until = run.event("until", "cal_fail", "1")
        case.check(f"{label}: cal_fail set", until[3] == "met")
        case.check(f"{label}: no lock flag", not any(record["lock"] for record in run.logic))
        locked = first(run.logic, lambda record: record["lock"])
        failed = first(run.logic, lambda record: record["cal_fail"])
        enabled = int(run.event("write", str(ADDRESS["mode"]), str(ENABLE))[3])
        if failed is None:
            case.seen.append(f"{label}, {fref / 1e9:g} GHz: cal_fail never set; lock flag "
                             + ("never set" if locked is None else f"set at logic cycle {run.logic[locked]['cycle']}"))
            continue
        after = [record for record in run.logic[failed:] if record["cal_fail"]]
        case.check(f"{label}: pump held after the failure", all(held(record) for record in after))
        drift = max(abs(record["vd"] - after[0]["vd"]) for record in after)
        case.check(f"{label}: control held", drift < 1e-3, f"moved {drift * 1e3:.3f} mV")
        case.check(f"{label}: rc_start low", all(not record["rc_start"] for record in after))
        status = reads(run, ADDRESS["status"])
        case.seen.append(f"{label}, {fref / 1e9:g} GHz: cal_fail set at logic cycle {run.logic[failed]['cycle']}, "
                         f"{run.logic[failed]['cycle'] - enabled} after enable, band {run.logic[failed]['band']}; lock "
                         "flag " + ("never set" if locked is None else f"set at logic cycle {run.logic[locked]['cycle']}")
                         + f"; pump held in {sum(held(record) for record in after)} of the {len(after)} logic cycles "
                         f"after, vd {after[0]['vd']:+.4f} V, moved {drift * 1e3:.3f} mV; status {status[0]:#04x} "
                         f"after the failure, {status[1]:#04x} with enable cleared")
        case.check(f"{label}: status cal_fail, not busy", status[0] & 0b1000101 == 0b100, f"status {status[0]:#x}")
        case.check(f"{label}: cleared with enable", status[1] & 0b111 == 0, f"status {status[1]:#x}")
        case.no_assertions(run)
    return case


def loss(binary, relock):
    case = Case("loss_relock" if relock else "loss_hold")
    parameters, line, window = nominal()
    mode = ENABLE | (RELOCK if relock else 0)
    commands = (start(3.2e9) + [f"write {ADDRESS['mode']} {mode}", f"until lock 1 {LOCK_BUDGET}", "run 8", "read 11",
                                "mark step", "fref 1.6e9", "until lock_lost 1 100", "mark lost",
                                f"until lock 1 {LOCK_BUDGET}", "mark relock", "run 8", "read 11"])
    if not relock:
        commands += ["fref 3.2e9", "until lock 0 4", f"until lock 1 {LOCK_BUDGET}", "mark return", "run 8", "read 11"]
    run = model.simulate(binary, parameters, commands, case.name)
    step, lost = int(run.event("mark", "step")[2]), int(run.event("mark", "lost")[2])
    case.check("lock before the step", run.event("until", "lock", "1")[3] == "met")
    case.check("lock_lost after the step", run.event("until", "lock_lost", "1")[3] == "met")
    lost_at = first(run.logic, lambda record: record["cycle"] > step and not record["lock"])
    case.check("lock flag cleared on loss", lost_at is not None and run.logic[lost_at]["lock_lost"])
    after = [record for record in run.logic if record["cycle"] > lost]
    searched = any(record["rst_n"] and (record["force_slow"] != record["force_fast"]) for record in after)
    if relock:
        expected = rule_band(line, window, 1.6e9)
        locked = [record for record in after if record["lock"]]
        case.check("new search after loss", searched)
        case.check("relock at 1.6 GHz", bool(locked))
        case.check("band of the search rule at 1.6 GHz", locked and locked[0]["band"] == expected,
                   f"band {locked[0]['band'] if locked else None}, rule {expected}")
    else:
        case.check("no new search without relock", not searched)
        case.check("loop stays released", all(released(record) for record in after))
        ends = [event for event in run.events if event[0] == "until" and event[1] == "lock" and event[2] == "1"]
        case.check("lock again after return to 3.2 GHz", ends[-1][3] == "met")
    status = reads(run, ADDRESS["status"])
    case.check("lock_lost stays set", status[-1] & 0b11 == 0b11, f"status {status[-1]:#x}")
    case.no_assertions(run, "outside the pump's range", (step, lost))
    return case


def track_start(binary):
    case = Case("track_start")
    parameters, line, window = nominal()
    band, trim = 1, 12
    commands = [f"fref {3.2e9:.12g}", "trace 1", "reset 4", "preset 0.2", "run 2",
                f"write {ADDRESS['lock_count']} 8", f"write {ADDRESS['trim_override']} {trim}", "mark enable",
                f"write {ADDRESS['mode']} {ENABLE | TRACK_START | band << 2}", "read 11", "until lock 1 200", "run 4",
                "read 11", "read 13"]
    run = model.simulate(binary, parameters, commands, case.name)
    enable = int(run.event("mark", "enable")[2])
    after = [record for record in run.logic if record["cycle"] > enable + 1]
    case.check("released at once, never forced", after and all(released(record) for record in after))
    case.check("no rc count", all(not record["rc_start"] for record in run.logic))
    case.check("band and trim of the registers", all(record["band"] == band and record["trim"] == trim
                                                     for record in after))
    status = reads(run, ADDRESS["status"])
    case.check("not busy", all(not value >> 6 & 1 for value in status), f"status {status}")
    until = run.event("until", "lock", "1")
    case.check("lock from the preset", until[3] == "met")
    locked = first(run.logic, lambda record: record["lock"])
    inside = first(run.logic, lambda record: record["cycle"] > enable and not record["early"] and not record["late"])
    if locked is not None and inside is not None:
        case.check("lock after eight in-window samples", run.logic[locked]["cycle"] - run.logic[inside]["cycle"] >= 8,
                   f"first in window {run.logic[inside]['cycle']}, lock {run.logic[locked]['cycle']}")
    case.no_assertions(run)
    return case


def track_start_harmonic(binary):
    case = Case("track_start_harmonic")
    parameters, line, _ = nominal()
    fref, band = 4.0e9, 5
    period = 1e12 / fref
    slow = line["bands"][band]["rail_delay_ps"]["slow"]
    case.check("preset between 1.5 and 3.5 periods, 2.5 inside the band", 1.5 * period < slow < 3.5 * period
               and max(line["bands"][band]["delay_ps"]) > 2.5 * period, f"{slow:.1f} ps, period {period:.1f} ps")
    commands = [f"fref {fref:.12g}", "trace 1", "reset 4", f"preset {parameters['pump.rails'][0]}", "run 2",
                f"write {ADDRESS['lock_count']} 8", f"write {ADDRESS['mode']} {ENABLE | TRACK_START | band << 2}",
                "until lock 1 200", "run 8"]
    run = model.simulate(binary, parameters, commands, case.name)
    case.check("lock flag at the harmonic", run.event("until", "lock", "1")[3] == "met")
    error = run.logic[-1]["error_deg"]
    case.check("settled at 900 degrees", abs(error - 720) < 2, f"end tap error {error:.2f} deg")
    case.no_assertions(run)
    return case


def band_override(binary, band, kept):
    case = Case("band_override_kept" if kept else "band_override_fail")
    parameters, line, window = nominal()
    fref = 3.2e9
    expected = rule_band(line, window, fref, override=band)
    case.check("the rule agrees with the case", (expected is not None) == kept, f"rule {expected}")
    commands = start(fref) + [f"write {ADDRESS['mode']} {ENABLE | BAND_OVERRIDE | band << 2}",
                              f"until {'lock' if kept else 'cal_fail'} 1 {LOCK_BUDGET}", "run 4", "read 11"]
    run = model.simulate(binary, parameters, commands, case.name)
    tested = {record["band"] for record in run.logic if record["rst_n"] and not held(record)}
    case.check("only the override band tested", tested <= {band}, f"bands {sorted(tested)}")
    status = reads(run, ADDRESS["status"])[-1]
    if kept:
        case.check("lock in the override band", status & 1 and status >> 3 & 7 == band, f"status {status:#x}")
        case.check("no slower band kept", model.outcome(run)["band"] == band)
    else:
        case.check("cal_fail without lock", status & 0b101 == 0b100, f"status {status:#x}")
        case.check("pump held", held(run.logic[-1]))
    case.no_assertions(run)
    return case


def trim_override(binary):
    case = Case("trim_override")
    parameters, line, window = nominal()
    trim = 5
    commands = start(3.2e9, [(ADDRESS["trim_override"], trim)]) + [
        f"write {ADDRESS['mode']} {ENABLE | TRIM_OVERRIDE}", f"until lock 1 {LOCK_BUDGET}", "run 2", "read 11"]
    run = model.simulate(binary, parameters, commands, case.name)
    result = model.outcome(run)
    case.check("lock", result["lock_cycles"] is not None)
    case.check("trim of the override register", result["trim"] == trim, f"trim {result['trim']}")
    case.check("band of the search rule", result["band"] == rule_band(line, window, 3.2e9))
    case.no_assertions(run)
    return case


def lock_time(binary, count):
    parameters, _, _ = nominal()
    run = model.simulate(binary, parameters,
                         start(3.2e9, lock_count=count) + [f"write {ADDRESS['mode']} {ENABLE}",
                                                           f"until lock 1 {LOCK_BUDGET}", "run 2"], f"lock_{count}")
    return run, model.outcome(run)


def lock_count(binary, count):
    case = Case(f"lock_count_{count}")
    run, result = lock_time(binary, count)
    case.check("lock", result["lock_cycles"] is not None)
    reference_count = 1 if count == 0 else 32
    _, reference = lock_time(binary, reference_count)
    samples = max(count, 1) - reference_count
    if result["lock_cycles"] is not None and reference["lock_cycles"] is not None:
        case.check(f"lock {samples} samples after LOCK_COUNT {reference_count}",
                   result["lock_cycles"] - reference["lock_cycles"] == 4 * samples,
                   f"{result['lock_cycles']} against {reference['lock_cycles']} reference cycles")
    locked = first(run.logic, lambda record: record["lock"])
    if locked is not None:
        window = run.logic[:locked]
        inside = [record for record in window if released(record) and not record["early"] and not record["late"]]
        case.check("at least one in-window sample before lock", inside)
        run_length = 0
        for record in reversed(window):
            if record["early"] or record["late"] or not released(record):
                break
            run_length += 1
        case.check(f"{max(count, 1)} in-window samples before lock", run_length >= max(count, 1),
                   f"{run_length} in a row")
    case.no_assertions(run)
    return case


def loss_count(binary):
    case = Case("loss_count_0")
    parameters, _, _ = nominal()
    outcomes = {}
    for count in (0, 1, 8):
        commands = (start(3.2e9) + [f"write {ADDRESS['loss_count']} {count}", f"write {ADDRESS['mode']} {ENABLE}",
                                    f"until lock 1 {LOCK_BUDGET}", "run 8", "mark kick", "preset 0.35", "run 16",
                                    "read 11"])
        run = model.simulate(binary, parameters, commands, f"loss_{count}")
        kick = int(run.event("mark", "kick")[2])
        after = [record for record in run.logic if record["cycle"] > kick]
        outside = sum(1 for record in after if record["early"] or record["late"])
        outcomes[count] = (any(record["lock_lost"] for record in after), outside)
        case.no_assertions(run)
    case.check("the kick leaves the window for fewer than eight samples", 0 < outcomes[8][1] < 8,
               f"{outcomes[8][1]} samples out")
    case.check("LOSS_COUNT 0 loses lock on one sample", outcomes[0][0])
    case.check("LOSS_COUNT 0 acts as 1", outcomes[0][0] == outcomes[1][0])
    case.check("LOSS_COUNT 8 holds lock", not outcomes[8][0])
    return case


def reset_search(binary):
    case = Case("reset_search")
    parameters, line, window = nominal()
    commands = start(3.2e9) + [f"write {ADDRESS['mode']} {ENABLE}", "run 40", "mark reset", "reset 3", "run 2",
                               "read 11", "read 1", "read 2", "read 9", "read 10", "read 12", "run 20", "mark enable",
                               f"write {ADDRESS['mode']} {ENABLE}", f"until lock 1 {LOCK_BUDGET}", "run 2"]
    run = model.simulate(binary, parameters, commands, case.name)
    reset, enable = int(run.event("mark", "reset")[2]), int(run.event("mark", "enable")[2])
    searching = [record for record in run.logic if record["cycle"] <= reset and record["rst_n"]]
    case.check("reset came during the search", searching and not held(searching[-1]) and not searching[-1]["lock"])
    waiting = [record for record in run.logic if reset + 2 < record["cycle"] <= enable]
    case.check("pump held after reset", waiting and all(held(record) for record in waiting))
    case.check("outputs at their reset values", waiting and all(
        record["band"] == 0 and record["trim"] == 31 and not record["rc_start"] and not record["lock"]
        and not record["cal_fail"] and not record["lock_lost"] for record in waiting))
    drift = max(abs(record["vd"] - waiting[0]["vd"]) for record in waiting) if waiting else math.inf
    case.check("control held while waiting", drift < 1e-3, f"moved {drift * 1e3:.3f} mV")
    values = {address: reads(run, address)[0] for address in (11, 1, 2, 9, 10, 12)}
    case.check("registers at reset", values == {11: 0, 1: 0, 2: 31, 9: 32, 10: 8, 12: 0}, f"{values}")
    result = model.outcome(run)
    case.check("lock after enable", result["lock_cycles"] is not None)
    case.check("band of the search rule", result["band"] == rule_band(line, window, 3.2e9))
    case.no_assertions(run)
    return case


def rc_never_ends(binary):
    case = Case("rc_never_ends")
    parameters, _, _ = nominal(**{"rc.t_rc_ps": [RC_STUCK_PS]})
    commands = start(3.2e9) + [f"write {ADDRESS['mode']} {ENABLE}", "until cal_fail 1 400", "run 8", "read 11",
                               "read 13"]
    run = model.simulate(binary, parameters, commands, case.name)
    case.check("cal_fail set", run.event("until", "cal_fail", "1")[3] == "met")
    case.check("no lock flag", not any(record["lock"] for record in run.logic))
    rose = first(run.logic, lambda record: record["rc_start"])
    failed = first(run.logic, lambda record: record["cal_fail"])
    if rose is not None and failed is not None:
        cycles = run.logic[failed]["cycle"] - run.logic[rose]["cycle"]
        case.check("failure after a count of 127", 127 <= cycles <= 133, f"{cycles} logic cycles")
    case.check("never released", not any(released(record) for record in run.logic))
    case.check("pump held", held(run.logic[-1]))
    case.check("RC_COUNT reads 127", reads(run, ADDRESS["rc_count"])[-1] == 127, f"{reads(run, ADDRESS['rc_count'])}")
    case.no_assertions(run)
    return case


def rc_short(binary):
    case = Case("rc_short")
    fref = 3.2e9
    parameters, _, _ = nominal(**{"rc.t_rc_ps": [RC_SHORT_CYCLES * 4e12 / fref]})
    commands = start(fref) + [f"write {ADDRESS['mode']} {ENABLE}", "until cal_fail 1 400", "run 8", "read 11",
                              "read 13"]
    run = model.simulate(binary, parameters, commands, case.name)
    case.check("cal_fail set", run.event("until", "cal_fail", "1")[3] == "met")
    case.check("no lock flag", not any(record["lock"] for record in run.logic))
    case.check("never released", not any(released(record) for record in run.logic))
    case.check("pump held", held(run.logic[-1]))
    count = reads(run, ADDRESS["rc_count"])[-1]
    case.check("RC_COUNT below 8", count < 8, f"{count}")
    case.no_assertions(run)
    return case


def release_timeout(binary):
    case = Case("release_timeout")
    parameters, _, _ = nominal(**{"pump.zero_ps": [ZERO_BEYOND_WINDOW_PS]})
    commands = start(3.2e9) + [f"write {ADDRESS['mode']} {ENABLE}", f"until cal_fail 1 {LOCK_BUDGET}", "run 8",
                               "read 11"]
    run = model.simulate(binary, parameters, commands, case.name)
    case.check("cal_fail set", run.event("until", "cal_fail", "1")[3] == "met")
    case.check("no lock flag", not any(record["lock"] for record in run.logic))
    release = first(run.logic, released)
    failed = first(run.logic, lambda record: record["cal_fail"])
    if release is not None and failed is not None:
        cycles = run.logic[failed]["cycle"] - run.logic[release]["cycle"]
        case.check("timeout LOCK_COUNT + 32 cycles after release", 64 <= cycles <= 66, f"{cycles} logic cycles")
    else:
        case.check("released before the timeout", release is not None)
    case.check("pump held after the timeout", held(run.logic[-1]))
    case.no_assertions(run)
    return case


def code_path(start_code, target):
    """Codes on the shorter way round (up on a tie) and the logic cycles that the steps take."""
    distance = (target - start_code) % 128
    up = distance <= 64
    steps = distance if up else 128 - distance
    codes, cycles = [start_code], 0
    for _ in range(steps):
        after = (codes[-1] + (1 if up else -1)) % 128
        cycles += 2 if (after if up else codes[-1]) % 8 == 0 else 1
        codes.append(after)
    return codes, cycles


def code_steps(binary):
    case = Case("code_steps")
    parameters, _, window = nominal()
    fref = 3.2e9
    period = 1e12 / fref
    targets = [13, 2, 120, 9, 73, 72]
    commands = start(fref, lock_count=8) + [f"write {ADDRESS['mode']} {ENABLE}", f"until lock 1 {LOCK_BUDGET}", "run 4"]
    for target in targets:
        commands += [f"mark code_{target}", f"write {ADDRESS['code']} {target}"]
        commands += ["run 1", f"read {ADDRESS['applied_code']}"] * 150
    run = model.simulate(binary, parameters, commands, case.name)
    applied = 0
    for target in targets:
        mark = int(run.event("mark", f"code_{target}")[2])
        seen = [int(event[2]) for event in run.events if event[0] == "read" and event[1] == str(ADDRESS["applied_code"])
                and mark < int(event[3]) <= mark + 151]
        codes, cycles = code_path(applied, target)
        arrival = next((index for index, code in enumerate(seen) if code == target), None)
        path = [applied] + [code for index, code in enumerate(seen) if code != ([applied] + seen)[index]]
        case.check(f"{applied} to {target}: applied code on the shorter way", path == codes, f"{path[:12]}")
        case.check(f"{applied} to {target}: {cycles} logic cycles", arrival is not None and arrival + 1 == cycles,
                   f"arrived after {None if arrival is None else arrival + 1}")
        records = [record for record in run.logic if mark < record["cycle"] <= mark + 151]
        phases = [record["strobe_ps"] / period * 128 for record in records]
        jumps = [((later - earlier + 64) % 128) - 64 for earlier, later in zip(phases, phases[1:])]
        case.check(f"{applied} to {target}: output moves at most one code a cycle",
                   all(abs(jump) < 1.1 for jump in jumps), f"largest step {max(map(abs, jumps), default=0):.3f}")
        error = ((phases[-1] - target + 64) % 128) - 64 if phases else math.inf
        case.check(f"{applied} to {target}: output phase of the code", abs(error) < 0.1, f"{error:+.4f} codes")
        applied = target
    case.no_assertions(run)
    return case


def registers(binary):
    case = Case("registers")
    parameters, _, _ = nominal()
    fields = {0: 0x7F, 1: 0xFF, 2: 0x1F, 3: 0xFF, 4: 0xFF, 5: 0xFF, 6: 0xFF, 7: 0xFF, 8: 0xFF, 9: 0x3F, 10: 0x0F}
    order = [11, 12, 13, 14, 15] + list(fields)
    commands = ["fref 3.2e9", "reset 4", "run 2"] + [f"read {address}" for address in range(16)]
    for address in order:
        commands += [f"write {address} 255", f"read {address}", f"write {address} 0", f"read {address}"]
    run = model.simulate(binary, parameters, commands, case.name)
    values = [int(event[2]) for event in run.events if event[0] == "read"]
    resets = values[:16]
    case.check("reset values", resets[0] == 0 and resets[1] & 1 == 0 and resets[9:11] == [32, 8]
               and resets[11] & 0b1000111 == 0 and resets[12] == 0 and resets[14:16] == [0, 0], f"{resets}")
    scales = resets[3:9]
    case.check("band scales set and growing from band to band",
               scales[0] > 0 and all(later > earlier for earlier, later in zip(scales, scales[1:])), f"{scales}")
    for index, address in enumerate(order):
        ones, zeros = values[16 + 2 * index], values[17 + 2 * index]
        if address in fields:
            case.check(f"address {address:#x} takes its fields", ones == fields[address] and zeros == 0,
                       f"{ones:#x}, {zeros:#x}")
        elif address in (11, 12, 13):
            case.check(f"address {address:#x} ignores writes", ones == zeros == resets[address],
                       f"{ones:#x}, {zeros:#x}")
        else:
            case.check(f"address {address:#x} reads 0", ones == 0 and zeros == 0, f"{ones:#x}, {zeros:#x}")
    case.no_assertions(run)
    return case


CASES = {**{f"cold_start_{fref / 1e9:.1f}".replace(".", "g"): (lambda binary, fref=fref: cold_start(binary, fref))
            for fref in REFERENCES},
         "band_fail": band_fail,
         "loss_relock": lambda binary: loss(binary, True),
         "loss_hold": lambda binary: loss(binary, False),
         "track_start": track_start,
         "track_start_harmonic": track_start_harmonic,
         "band_override_kept": lambda binary: band_override(binary, 0, True),
         "band_override_fail": lambda binary: band_override(binary, 3, False),
         "trim_override": trim_override,
         "lock_count_0": lambda binary: lock_count(binary, 0),
         "lock_count_63": lambda binary: lock_count(binary, 63),
         "loss_count_0": loss_count,
         "reset_search": reset_search,
         "rc_never_ends": rc_never_ends,
         "rc_short": rc_short,
         "release_timeout": release_timeout,
         "code_steps": code_steps,
         "registers": registers}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run these cases alone")
    parser.add_argument("--out", help="run folder outside signoff")
    args = parser.parse_args()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "logic").resolve()
    failures, broken = 0, []
    try:
        binary = model.build(folder)
    except ModelError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    for name in args.case or CASES:
        try:
            case = CASES[name](binary)
        except ModelError as error:
            broken.append(name)
            print(f"MISS {name}: the run failed: {error}")
            failures += 1
            continue
        missed = case.failures()
        failures += len(missed)
        if missed:
            print(f"MISS {name}: " + "; ".join(f"{what} ({detail})" if detail else what for what, detail in missed))
        else:
            print(f"PASS {name} ({len(case.checks)} checks)")
        for seen in case.seen:
            print(f"  {seen}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cpu_seconds = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
