#!/usr/bin/env python3
"""Closed loop in transistors with the logic in co-simulation, against the model from the same preset."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT))

import corner as corners  # noqa: E402
import detector  # noqa: E402
import logic_power  # noqa: E402
from measure import (MeasureError, Waves, divide_ratio, end_tap_record, lock_flag, read_waves,  # noqa: E402
                     release_time, settling_cycles, settling_error_pct, settling_to_cycles)
from measure.__main__ import frequency  # noqa: E402
from measure import lag  # noqa: E402
from measure.loop import loop_figures  # noqa: E402
from measure.ripple import ripple_jitter, tone_amplitude  # noqa: E402
from measure.timing import lock_error_deg  # noqa: E402
from mismatch import MismatchError, mismatched  # noqa: E402

LEAVES = ["delay_cell", "band_buffer", "bias_vi", "xor_detector", "charge_pump", "rc_timer", "mux2", "edge_shaper", "interpolator",
          "cml_to_cmos", "tspc_div4", "retime_flop", "window_delay", "clock_driver", "select_inverter"]
HIERARCHY = ["delay_line", "mux_tree", "phase_window", "strobe"]
WRAPPER = ROOT / "benches" / "cosim" / "strobe_loop.sv"
LOGIC_LIST = ROOT / "rtl" / "strobe_ctrl.f"

# the logic's vectors, most significant bit first, as d_cosim takes them
SENSES = ["clk_div", "early", "late", "rc_done"]
CONTROLS = ["bt5", "bt4", "bt3", "bt2", "bt1", "trim4", "trim3", "trim2", "trim1", "trim0", "force_slow", "force_fast",
            "rc_start", "osel2", "osel1", "osel0", "esel2", "esel1", "esel0", *(f"w{n}" for n in range(7, -1, -1))]
STATUS = ["lock", "lock_lost", "cal_fail"]
PORTS = ["clk_p", "clk_n", "strobe_p", "strobe_n", "clk_div", "early", "late", "rc_done", "bt1", "bt2", "bt3", "bt4",
         "bt5", "trim0", "trim1", "trim2", "trim3", "trim4", "force_slow", "force_fast", "rc_start", "osel0", "osel1",
         "osel2", "esel0", "esel1", "esel2", *(f"w{n}" for n in range(8)), "vcp", "vcn", "vdd", "0"]

TAPS = [f"tap{n}" for n in range(9)]
PROBES = [("v(clk_p)", "clk_p"), ("v(clk_n)", "clk_n"),
          *((f"v(xdut.{tap}{side})", f"{tap}_{side}") for tap in TAPS for side in "pn"),
          ("v(vcp)", "vcp"), ("v(vcn)", "vcn"), ("v(strobe_p)", "strobe"), ("v(clk_div)", "clk_div"),
          ("v(vdd)", "supply_v"), ("i(vsup)", "supply_i"), ("v(force_slow)", "force_slow"),
          ("v(force_fast)", "force_fast"), ("v(lock)", "lock"), ("v(early)", "early"), ("v(late)", "late"),
          ("v(xdut.xpump.sp)", "summing_p"), ("v(xdut.xpump.sn)", "summing_n")]
RIPPLE_PROBES = [("v(clk_p_src)", "clk_p_source"), ("v(clk_n_src)", "clk_n_source"), ("v(strobe_n)", "strobe_n")]

# in-window samples to the lock flag: four from a preset phase error, so that the run's last 16 cycles lie in the
# window, and one in the ripple run, which starts at the lock control; the flag is then held for one logic cycle
LOCK_COUNT = 4
FROM_LOCK_COUNT = 1
HELD_CYCLES = 4
TARGET_DEG = 45.0
LEAST_DEG = 30.0
# the pump's release steps vd by 30 to 55 mv at ff, which moves the line about 20 deg slower, so the fast side
# aims FAST_EXTRA_DEG further, and the slow side's end is taken down to SLOW_END_DEG
SLOW_END_DEG = 40.0
FAST_EXTRA_DEG = 20.0
RANGE_MARGIN = 0.1
SETTLE_SHARE = 0.1
# the near-lock retention is fitted from 20 degrees of the final error down to 0.05, where the crossings' rounding
# is still small against the error
NEAR_LOCK_DEG = (20.0, 0.05)
STEPS_PER_CYCLE = 200
# the kit's models stopped with 3.125 ps steps at ff within 0.4 ns of power-up, and at tt and 1.6 ghz 28 ns into
# the run, and ngspice cannot retry a failed point of an osdi device, so no step is longer than this
LONGEST_STEP = 1.5625e-12
# the static phase error is judged at 3.2 ghz, so the runs there carry the worst seed of the detector bench
SEED_FREF = 3.2e9
BRIDGE_S = 15e-12
MODEL_CYCLES = 256
CHECK_CYCLES = 2
START_CYCLES = 2
# the wrapper presets the registers and enables the sequencer on the first rising edge of clk_div after
# ENABLE_CYCLES, so the pump is released on the next, 17.2 (1.6 ghz) to 18.5 (3.2 ghz) reference cycles in. the bias
# and the line are still settling from power-up for about ten cycles, and at ss a release 6.6 cycles in started the
# loop 7 degrees off its preset and slowed its first cycles, which moved its settling against the model from 10.7 to
# 28.7%
ENABLE_CYCLES = 13
RELEASE_CYCLES = 20
# the lock flag is first watched once the logic has driven it low, well before it can rise
WATCH_CYCLES = 8
VCM = 0.35
SUMMING_DROP = 0.26

# two-run form: the settling run on the model from the preset, and a transistor run released STEP_DEG slow of
# the line's fitted lock control, long enough for the step to fall under a tenth with STEP_AFTER cycles to spare
# at a retention of 0.88 a cycle, where the model keeps 0.82 to 0.86 at 1.6 ghz. the sign-off run keeps the whole
# form, because the short run's decay still carries the release and the bias's settling from power-up
STEP_DEG = 10.0
STEP_CYCLES = 24
STEP_WINDOW = 8
STEP_AFTER = 4
DIVIDE = 4
COUNT_TOLERANCE = 0.01
SPACING_TOLERANCE = 0.05

# supply ripple run
RIPPLE_HZ = 100e6
RIPPLE_PERIODS = 1
RIPPLE_CODE = 64
RIPPLE_TOLERANCE = 0.05
GRID_OHM = 0.2
DECOUPLING_F = 50e-12


RTL_BUILD = ROOT / "build" / "rtl"
# two ngspice runs at a time, under signoff too, since its last rows and its faults leave cores idle
JOBS = 2


class BenchError(Exception):
    pass


def cells_file(folder):
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "analog" / f"{leaf}.sp").read_text() for leaf in LEAVES) + "\n")
    return path


def logic_sources(wrapper):
    """The logic's sources from its file list, each present with the wrapper, and Icarus on PATH."""
    try:
        sources = [ROOT / line.strip() for line in LOGIC_LIST.read_text().splitlines() if line.strip()]
    except OSError:
        raise BenchError(f"no logic file list {LOGIC_LIST}") from None
    missing = [str(path) for path in sources + [wrapper] if not path.is_file()]
    if missing:
        raise BenchError(f"logic sources missing: {', '.join(missing)}")
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    return sources


def compile_logic(folder, band, trim, fref, code=0, lock_count=LOCK_COUNT, preset_band=False):
    """The logic and the bench wrapper, compiled by Icarus with the run's registers."""
    sources = logic_sources(WRAPPER)
    values = {"BAND": band, "TRIM": trim, "LOCK_COUNT": lock_count, "START_PS": round(ENABLE_CYCLES * 1e12 / fref),
              "PRESET_BAND": int(preset_band)} | ({"CODE": code} if code else {})
    command = ["iverilog", "-g2012", "-s", "strobe_loop", "-o", str(folder / "strobe_loop.vvp"),
               *(f"-Pstrobe_loop.{name}={value}" for name, value in values.items()), *map(str, sources), str(WRAPPER)]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
    if run.returncode or not (folder / "strobe_loop.vvp").is_file():
        raise BenchError(f"iverilog failed ({run.returncode}): {' '.join((run.stdout + run.stderr).split()[-20:])}")


def preset_control(curve, vd_range, fref, target=TARGET_DEG, least=LEAST_DEG, margin=RANGE_MARGIN,
                   slow_end=SLOW_END_DEG, fast_extra=FAST_EXTRA_DEG):
    """Starting control vcp - vcn that puts the end tap target degrees from lock, on the line's fitted curve.

    curve maps a control voltage to the line delay in ps and must fall as the control rises. The control
    stays margin of the pump's range inside each end. The slow side is taken at the target, else the fast side
    fast_extra beyond it, else the slow side's end when that reaches slow_end, else the larger end. Returns the
    control and the predicted error, and refuses a preset below least degrees.
    """
    low, high = vd_range
    if not high > low:
        raise BenchError(f"the pump's range {vd_range} is empty")
    period_ps = 1e12 / fref
    inner_low, inner_high = low + margin * (high - low), high - margin * (high - low)

    def error(vd):
        return (curve(vd) / period_ps - 0.5) * 360.0

    def solve(goal):
        left, right = inner_low, inner_high
        for _ in range(60):
            middle = (left + right) / 2
            if error(middle) > goal:
                left = middle
            else:
                right = middle
        return (left + right) / 2

    if error(inner_low) <= error(inner_high):
        raise BenchError("the line's delay does not fall as the control rises")
    slow, fast = error(inner_low), error(inner_high)
    if slow >= target:
        vd = solve(target)
    elif -fast >= target + fast_extra:
        vd = solve(-target - fast_extra)
    elif slow >= slow_end:
        vd = inner_low
    else:
        vd = inner_low if slow >= -fast else inner_high
    predicted = error(vd)
    if abs(predicted) < least:
        raise BenchError(f"the preset reaches only {predicted:+.1f} deg inside the pump's range, less than {least:g}")
    return vd, predicted


def run_cycles(lock_cycle):
    """Most reference cycles of the transistor run, fixed before it starts; it ends sooner once the lock
    flag has held for HELD_CYCLES."""
    margin = 8 + lock_cycle // 4
    return RELEASE_CYCLES + lock_cycle + HELD_CYCLES + margin


def ripple_tail(fref):
    """Reference cycles that the ripple run goes on for once the lock flag rises: whole ripple periods, and the
    last strobe edge of the window with one more reference edge after it."""
    return RIPPLE_PERIODS * fref / RIPPLE_HZ + 1.5


def ripple_cycles(lock_cycle, fref):
    margin = 8 + lock_cycle // 4
    return RELEASE_CYCLES + lock_cycle + margin + math.ceil(ripple_tail(fref))


def probes(ripple=None):
    return PROBES + (RIPPLE_PROBES if ripple else [])


def supply_lines(ripple):
    if not ripple:
        return ["* supplies, the strobe alone on vsup",
                "vsup vdd 0 {vdd}"]
    return ["* supplies, the strobe alone on vsup through 0.2 ohm of grid and package, with 50 pf of decoupling at",
            "* its pins; the network's corner lies at 16 ghz, so the pins see the source's 100 mhz ripple",
            f"vsup vdd_grid 0 dc {{vdd}} sin({{vdd}} {ripple:.6g} {RIPPLE_HZ:.6g} 0 0 0)",
            f"rgrid vdd_grid vdd {GRID_OHM:g}",
            f"cdecouple vdd 0 {{{DECOUPLING_F:g}*cap_scale}}"]


def harness_lines(period, sim_args):
    """The reference clock, the logic in co-simulation behind its bridges, and the gates and wires around the
    strobe's ports."""
    edge = 0.06 * period
    vdd_half = "{vdd/2}"
    lines = ["* reference clock, cml levels from a 1 kohm driver",
             f"vclkp clk_p_src 0 pulse({{vdd-0.3}} {{vdd}} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})",
             f"vclkn clk_n_src 0 pulse({{vdd}} {{vdd-0.3}} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})",
             "rclkp clk_p_src clk_p 1k",
             "rclkn clk_n_src clk_n 1k",
             "",
             "* logic, with bridges of 15 ps",
             f"asense [{' '.join(SENSES)}] [{' '.join(name + '_d' for name in SENSES)}] sense",
             f".model sense adc_bridge in_low={vdd_half} in_high={vdd_half} rise_delay={BRIDGE_S:g} fall_delay={BRIDGE_S:g}",
             f"alogic [{' '.join(name + '_d' for name in SENSES)}] "
             f"[{' '.join(name + '_d' for name in CONTROLS + STATUS)}] logic",
             f".model logic d_cosim simulation=\"ivlng\" sim_args=[{sim_args}] delay={BRIDGE_S:g}",
             f"adrive [{' '.join(name + '_d' for name in CONTROLS + STATUS)}] "
             f"[{' '.join('drive_' + name for name in CONTROLS + STATUS)}] drive",
             f".model drive dac_bridge out_low=0 out_high={{vdd}} out_undef={vdd_half} t_rise={BRIDGE_S:g} "
             f"t_fall={BRIDGE_S:g}",
             "",
             "* the logic's inputs and outputs, an inverter each",
             ".subckt gate in out vdd vss",
             "Nn out in vss vss nmos_rvt nfin=2 l=21n",
             "Np out in vdd vdd pmos_rvt nfin=2 l=21n",
             "cw_out out vss {0.15f*wire_scale*cap_scale}",
             ".ends"]
    lines += [f"xdrive_{name} drive_{name} {name} vbench 0 gate" for name in CONTROLS + STATUS]
    lines += [f"xload_{name} {name} load_{name} vbench 0 gate" for name in SENSES + ["strobe_p", "strobe_n"]]
    return lines + ["",
                    "* wires between the strobe, the logic and the next stage",
                    *(f"cw_{name} {name} 0 {{1f*wire_scale*cap_scale}}"
                      for name in SENSES + CONTROLS + ["strobe_p", "strobe_n"])]


def deck(header, cells, fref, vd, cycles, vdd, step, hierarchy=None, ripple=None, stop=True):
    period = 1 / fref
    hierarchy = hierarchy or [ROOT / "analog" / (name + ".sp") for name in HIERARCHY]
    lines = [f"* loop run at {fref / 1e9:g} GHz with the logic in co-simulation",
             f".include {header}",
             f".include {cells}",
             *(f".include {path}" for path in hierarchy),
             "",
             *supply_lines(ripple),
             "vbench vbench 0 {vdd}",
             "",
             *harness_lines(period, '"strobe_loop.vvp" "+activity+activity.txt"'),
             "",
             "* device under test",
              "xdut " + " ".join(PORTS) + " strobe",
              "",
              "* the run starts without an operating point, as at power-up: every node but the preset ones starts",
              "* at 0 V, and the logic's reset holds the pump while the rest of the strobe settles; the summing nodes",
              "* start at their level in run, as the pump leaves them in hold",
              f".ic v(vcp)={VCM + vd / 2:.4f} v(vcn)={VCM - vd / 2:.4f} v(xdut.xpump.sp)={{vdd-{SUMMING_DROP}}} "
              f"v(xdut.xpump.sn)={{vdd-{SUMMING_DROP}}}" + (" v(vdd)={vdd}" if ripple else ""),
              "",
              f".tran {step:.6g} {cycles * period:.6g} 0 {step:.6g} uic",
              ".control",
              *(stop_rule(period, cycles, vdd, ripple_tail(fref) if ripple else HELD_CYCLES + 0.5)
                if stop and cycles > WATCH_CYCLES + HELD_CYCLES + 1 else ["run"]),
              "set wr_singlescale",
              "wrdata waves.txt " + " ".join(probe for probe, _ in probes(ripple)),
              "rusage all",
              "echo \"loop run done\"",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def stop_rule(period, cycles, vdd, tail_cycles=HELD_CYCLES + 0.5):
    """Control lines that end the run tail_cycles after the lock flag rises."""
    held = "the held cycles" if tail_cycles == HELD_CYCLES + 0.5 else "whole ripple periods"
    return [f"* the run ends once the lock flag has held for {held}, or at its full length",
            f"stop when time > {WATCH_CYCLES * period:.6g}",
            "run",
            "delete all",
            f"stop when v(lock) > {vdd / 2:.4g}",
            "resume",
            "let trise = time[length(time) - 1]",
            f"if trise < {(cycles - tail_cycles - 0.5) * period:.6g}",
            "  delete all",
            f"  let tend = trise + {tail_cycles * period:.6g}",
            "  stop when time > $&tend",
            "  resume",
            "end"]


def simulate(folder, text):
    (folder / "loop.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|time reversal", line)]
    if run.returncode or bad:
        print("\n".join(log.splitlines()[-30:]), file=sys.stderr)
        raise BenchError(f"ngspice failed ({run.returncode}): {bad[:3]}")
    # ngspice can leave a deck part run and still exit with 0, so the deck's last command must show
    if "loop run done" not in run.stdout.splitlines():
        print("\n".join(log.splitlines()[-30:]), file=sys.stderr)
        raise BenchError("ngspice stopped before the end of loop.sp: no 'loop run done' in its output")


def seeded_hierarchy(folder, cells, seed):
    """Cells with the seed's draw on detectors a and b and the pump, and the strobe that uses them."""
    text = Path(cells).read_text()
    try:
        extra = [mismatched(text, cell, f"{seed}/{part}", f"_{part}") for _, cell, part in detector.MISMATCHED]
    except MismatchError as error:
        raise BenchError(str(error)) from None
    strobe = (ROOT / "analog" / "strobe.sp").read_text()
    for instance, cell, part in (("xxora", "xor_detector", "a"), ("xxorb", "xor_detector", "b"),
                                 ("xpump", "charge_pump", "pump")):
        strobe, hits = re.subn(rf"^({instance} .*) {cell}$", rf"\g<1> {cell}_{part}", strobe, flags=re.M)
        if hits != 1:
            raise BenchError(f"the strobe has no instance {instance} of {cell}")
    (folder / "seeded_cells.spice").write_text("\n".join(extra) + "\n")
    (folder / "seeded_strobe.sp").write_text(strobe)
    return [folder / "seeded_cells.spice"] + [ROOT / "analog" / (name + ".sp") for name in HIERARCHY[:-1]] \
        + [folder / "seeded_strobe.sp"]


def logic_power_mw(folder, fref):
    """Power of the logic at its clock, a quarter of the reference, from the run's port activity: an estimate
    from OpenSTA on the synthesised netlist."""
    try:
        return logic_power.logic_power_mw(RTL_BUILD / "strobe_ctrl.netlist.v", RTL_BUILD / "lib",
                                          folder / "activity.txt", period_ps=4e12 / fref, folder=folder / "power")
    except logic_power.PowerError as error:
        raise BenchError(f"logic power: {error}") from None


def volts(text):
    value = float(text)
    if not 0 < value < 0.1:
        raise argparse.ArgumentTypeError(f"ripple must lie between 0 and 0.1 V: {text}")
    return value


def vdd_of(waves):
    return float(waves["supply_v"][-1])


def header_vdd(header):
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text(), re.M)
    if not found:
        raise BenchError(f"{header}: no vdd parameter")
    return float(found.group(1))


def released_errors(record, release):
    """End tap errors from the first reference cycle that starts after release."""
    first = next((index for index, start in enumerate(record.start) if start >= release), None)
    if first is None or len(record.error_deg) - first < 2:
        raise BenchError("fewer than two reference cycles after release")
    return list(record.error_deg[first:])


def run_waves(folder, names=None):
    try:
        return read_waves(folder / "waves.txt", names or [name for _, name in PROBES], single_scale=True)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def after_start(waves, period):
    """The run from START_CYCLES on, since the line's first edges come out of the static operating point."""
    kept = waves.time >= START_CYCLES * period
    return Waves(waves.time[kept], {name: vector[kept] for name, vector in waves.vectors.items()})


def measure(folder, fref, cycles, model_errors):
    waves = run_waves(folder)
    period = 1 / fref
    if waves.time[-1] < (cycles - 0.5) * period:
        # a run may end early only by its stop rule, once the lock flag has held for the held cycles
        try:
            held, _ = lock_flag(waves.time, waves["lock"], vdd_of(waves) / 2, period, HELD_CYCLES)
        except MeasureError:
            held = 0
        if not held:
            raise BenchError(f"ngspice stopped at {waves.time[-1] * 1e9:.3f} ns of {cycles * period * 1e9:.3f} ns "
                             "without the lock flag held")

    waves = after_start(waves, period)
    vdd = vdd_of(waves)
    logic_mw = logic_power_mw(folder, fref)
    figures, failures = loop_figures(waves, fref, vdd, logic_power_mw=logic_mw)
    values = dict(figures)
    for name, reason in failures:
        print(f"loop.py: {name} not computed: {reason}", file=sys.stderr)
    if "lock_error_deg" not in values or "duty_pct" not in values:
        raise BenchError("the end tap's phase error or the strobe's duty cycle could not be measured")

    try:
        record = end_tap_record(waves, fref)
        release = release_time(waves.time, waves["force_slow"], waves["force_fast"], vdd / 2)
        flag, rise = lock_flag(waves.time, waves["lock"], vdd / 2, period, HELD_CYCLES)
        divided, departure = divide_ratio(waves.time, waves["clk_div"], vdd / 2, period)
        errors = released_errors(record, release)
        results = {"lock_error_deg": values["lock_error_deg"], "lock_flag": flag, "duty_pct": values["duty_pct"],
                   "spe_nominal_ps": values.get("spe_ps", math.nan),
                   "analog_power_mw": values.get("analog_power_mw", math.nan),
                   "logic_power_mw": logic_mw, "power_mw": values.get("power_mw", math.nan),
                   "initial_error_deg": abs(errors[0]), "divide_ratio": divided}
        if model_errors is not None:
            transistor = settling_cycles(errors, SETTLE_SHARE)
            model = settling_cycles(model_errors[:len(errors)], SETTLE_SHARE)
            results |= {"settling_cycles_transistor": transistor, "settling_cycles_model": model,
                        "settling_error_pct": settling_error_pct(transistor, model)}
            results |= retention_figures(errors, model_errors[:len(errors)])
    except MeasureError as error:
        raise BenchError(str(error)) from None

    log = [f"release at {release * 1e9:.3f} ns, reference cycle {release * fref:.1f}",
           f"lock flag {'rose at ' + format(rise * 1e9, '.3f') + ' ns' if rise else 'low at the end'}",
           f"clk_div every {divided:.4f} reference cycles, no spacing off by more than {departure:.4f}",
           "end tap error from release, deg: " + " ".join(f"{value:+.2f}" for value in errors),
           "tap-to-tap delays over the last 16 cycles, ps: "
           + " ".join(f"{values[name]:.2f}" for name in values if name.startswith("delay_")),
           f"pump outputs vcp {waves['vcp'][-1]:.4f} V, vcn {waves['vcn'][-1]:.4f} V, summing nodes "
           f"{waves['summing_p'][-1]:.4f} and {waves['summing_n'][-1]:.4f} V at the end"]
    if model_errors is not None:
        log.append("model error from release, deg: " + " ".join(f"{value:+.2f}" for value in model_errors[:len(errors)]))
    return results, log


def retention_figures(transistor_errors, model_errors):
    """Near-lock retention a cycle of the transistors and of the model, each the dominant root of the lagged law
    fitted to its own settling, and their 1 - r apart as a share of the transistors'."""
    found = {}
    for name, errors in (("transistor", transistor_errors), ("model", model_errors)):
        fitted = lag.fit_law(lag.near_lock(errors, *NEAR_LOCK_DEG))
        found |= {f"retention_{name}": fitted["retention"], f"fitted_gain_{name}": fitted["gain"],
                  f"fitted_lag_{name}": fitted["lag"]}
    transistor, model = 1 - found["retention_transistor"], 1 - found["retention_model"]
    found["retention_error_pct"] = abs(transistor - model) / transistor * 100
    return found


def measure_step(folder, fref, cycles, model_errors, settling):
    """Figures of the two-run form: the transistors' short run from the stepped lock control against the model's
    run from the same control, and the model's settling run from the preset."""
    waves = run_waves(folder)
    period = 1 / fref
    if waves.time[-1] < (cycles - 0.5) * period:
        raise BenchError(f"ngspice stopped at {waves.time[-1] * 1e9:.3f} ns of {cycles * period * 1e9:.3f} ns")
    waves = after_start(waves, period)
    vdd = vdd_of(waves)
    logic_mw = logic_power_mw(folder, fref)
    figures, failures = loop_figures(waves, fref, vdd, window=STEP_WINDOW, logic_power_mw=logic_mw)
    values = dict(figures)
    for name, reason in failures:
        print(f"loop.py: {name} not computed: {reason}", file=sys.stderr)
    if "lock_error_deg" not in values:
        raise BenchError("the end tap's phase error could not be measured")

    try:
        record = end_tap_record(waves, fref)
        release = release_time(waves.time, waves["force_slow"], waves["force_fast"], vdd / 2)
        flag, rise = lock_flag(waves.time, waves["lock"], vdd / 2, period, HELD_CYCLES)
        divided, departure = divide_ratio(waves.time, waves["clk_div"], vdd / 2, period, release)
        errors = released_errors(record, release)[:STEP_CYCLES]
        found = step_figures(errors, model_errors[:len(errors)])
        settled = lock_error_deg(settling["errors"], 16)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if abs(divided - DIVIDE) > COUNT_TOLERANCE or departure > SPACING_TOLERANCE:
        raise BenchError(f"clk_div comes every {divided:.4f} reference cycles after release, one spacing "
                         f"{departure:.4f} off, where the divider counts {DIVIDE}")

    results = {"lock_error_deg": values["lock_error_deg"], "lock_flag": flag, "step_error_deg": errors[0],
               "duty_pct": values.get("duty_pct", math.nan), "spe_nominal_ps": values.get("spe_ps", math.nan),
               "analog_power_mw": values.get("analog_power_mw", math.nan), "logic_power_mw": logic_mw,
               "power_mw": values.get("power_mw", math.nan), "divide_ratio": divided,
               "model_initial_error_deg": abs(settling["errors"][0]), "model_lock_cycles": settling["lock"],
               "model_lock_error_deg": settled, "two_run_form": 1} | found
    log = [f"settling run on the model from vd {settling['vd']:+.4f} V: lock flag {settling['lock']} cycles after "
           f"release, largest error over its last 16 of {len(settling['errors'])} cycles {settled:.3f} deg",
           "model error from release in the settling run, deg: "
           + " ".join(f"{value:+.2f}" for value in settling["errors"][:settling["lock"] + 8]),
           f"transistor run from the stepped lock control: release at {release * 1e9:.3f} ns, reference cycle "
           f"{release * fref:.1f}",
           f"lock flag {'rose at ' + format(rise * 1e9, '.3f') + ' ns' if rise else 'low at the end'}",
           f"clk_div every {divided:.4f} reference cycles after release, no spacing off by more than {departure:.4f}",
           "end tap error from release, deg: " + " ".join(f"{value:+.2f}" for value in errors),
           "model error from release, deg: " + " ".join(f"{value:+.2f}" for value in model_errors[:len(errors)]),
           "tap-to-tap delays over the last 8 cycles, ps: "
           + " ".join(f"{values[name]:.2f}" for name in values if name.startswith("delay_"))]
    return results, log


def step_figures(transistor_errors, model_errors):
    """Settling and retention of a short step from the same control, transistors against model: the lagged law is
    fitted to each whole sequence, whose fixed point is its settled value, since the run ends before the error has
    stayed at it for the 16 cycles that the whole form averages."""
    found = {}
    for name, errors in (("transistor", transistor_errors), ("model", model_errors)):
        fitted = lag.fit_law(errors)
        final = fitted["static"] / fitted["gain"]
        found |= {f"retention_{name}": fitted["retention"], f"fitted_gain_{name}": fitted["gain"],
                  f"fitted_lag_{name}": fitted["lag"], f"settled_error_{name}_deg": final,
                  f"settling_cycles_{name}": settling_to_cycles(errors, final, SETTLE_SHARE, STEP_AFTER)}
    found["settling_error_pct"] = settling_error_pct(found["settling_cycles_transistor"],
                                                     found["settling_cycles_model"])
    transistor, model = 1 - found["retention_transistor"], 1 - found["retention_model"]
    found["retention_error_pct"] = abs(transistor - model) / transistor * 100
    return found


def measure_ripple(folder, fref, vdd, ripple):
    """Peak-to-peak jitter of the strobe over whole ripple periods from the lock flag's rise, and the ripple
    that reached the strobe's pins over the same periods."""
    waves = run_waves(folder, [name for _, name in probes(ripple)])
    period = 1 / fref
    try:
        flag, rise = lock_flag(waves.time, waves["lock"], vdd / 2, period, HELD_CYCLES)
        if not flag:
            raise BenchError(f"the lock flag is not held at the end of the run ({waves.time[-1] * 1e9:.3f} ns)")
        jitter = ripple_jitter(waves.time, waves["strobe"], waves["strobe_n"], waves["clk_p_source"],
                               waves["clk_n_source"], fref, rise, RIPPLE_HZ, RIPPLE_PERIODS)
        pin = tone_amplitude(waves.time, waves["supply_v"], RIPPLE_HZ, jitter.start, jitter.stop)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if abs(pin / ripple - 1) > RIPPLE_TOLERANCE:
        raise BenchError(f"the strobe's pins see {pin * 1e3:.3f} mV of ripple, not {ripple * 1e3:g} mV")
    inside = (waves.time >= jitter.start) & (waves.time <= jitter.stop)
    supply_mean = float(np.mean(waves["supply_v"][inside]))

    results = {"pp_jitter_ps": jitter.pp * 1e12, "ripple_mv": pin * 1e3, "ripple_periods": jitter.periods,
               "lock_flag": flag, "supply_mean_v": supply_mean}
    log = [f"lock flag rose at {rise * 1e9:.3f} ns, reference cycle {rise * fref:.1f}",
           f"window {jitter.start * 1e9:.3f} to {jitter.stop * 1e9:.3f} ns, {jitter.periods} ripple periods, "
           f"{jitter.edges} strobe edges",
           f"ripple at the strobe's pins {pin * 1e3:.3f} mV, mean supply {supply_mean:.5f} V",
           "strobe edge from the reference edge, ps: " + " ".join(f"{value * 1e12:.2f}" for value in jitter.errors)]
    return results, log


def judged_figures(fref, ripple, seeded, modelled, two_run=False):
    """Figures that a row reads from this run, and the start errors that the run itself is held to."""
    if ripple:
        return ["pp_jitter_ps"]
    names = ["lock_error_deg", "lock_flag"]
    names += ["step_error_deg", "model_initial_error_deg", "model_lock_cycles"] if two_run else ["initial_error_deg"]
    if abs(fref - SEED_FREF) < 1e6:
        names += ["duty_pct", "power_mw"] + (["spe_ps"] if seeded else [])
    return names + (["settling_error_pct", "retention_error_pct"] if modelled else [])


def printed_figures(results, judged):
    """The figures to print: every judged one must be a finite number, and any other that is not is left out."""
    missing = [name for name in judged if not finite(results.get(name))]
    if missing:
        raise BenchError("judged figures missing or not finite: "
                         + ", ".join(f"{name} {results.get(name, 'missing')}" for name in missing))
    printed = {}
    for name, value in results.items():
        if finite(value):
            printed[name] = value
        else:
            print(f"loop.py: {name} left out as {value}, a figure that no row judges in this run", file=sys.stderr)
    return printed


def finite(value):
    try:
        return math.isfinite(value)
    except TypeError:
        return False


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--fref", type=frequency, default=os.environ.get("SIGNOFF_FREF", "3.2e9"))
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--check", action="store_true", help="two cycles from power-up, no figures")
    parser.add_argument("--band", type=int, help="development: band in place of the model's search")
    parser.add_argument("--trim", type=int, help="development: trim in place of the model's search")
    parser.add_argument("--vd", type=float, help="development: starting vcp - vcn in place of the model's preset")
    parser.add_argument("--cycles", type=int, help="development: reference cycles of the run")
    parser.add_argument("--seed", choices=["worst", "none", *detector.SEEDS],
                        help="development: threshold mismatch on the detectors and pump, a seed of the detector "
                        "bench or none; by default the worst seed at 3.2 GHz and none at other references or with "
                        "ripple")
    parser.add_argument("--ripple", type=volts, default=os.environ.get("SIGNOFF_RIPPLE_V") or None,
                        help="100 MHz supply ripple on the strobe, V: the run starts at the model's lock control "
                        "and prints pp_jitter_ps")
    parser.add_argument("--code", type=int, help=f"development: code of the ripple run ({RIPPLE_CODE})")
    parser.add_argument("--form", choices=["whole", "two-run"], default="whole",
                        help="whole: the transistor loop from the preset until the lock flag holds; two-run: the "
                        "settling run on the model and a short transistor run from the stepped lock control")
    args = parser.parse_args()
    manual = [value for value in (args.band, args.trim, args.vd, args.cycles) if value is not None]
    if "SIGNOFF_DIR" in os.environ and (manual or args.check or args.seed or args.code is not None
                                        or args.form != "whole"):
        raise SystemExit("loop.py: band, trim, preset, code, form and run length come from the model under signoff")
    if args.code is not None and (args.ripple is None or not 0 <= args.code <= 127):
        raise SystemExit("loop.py: --code takes 0 to 127, in a ripple run")
    ripple = args.ripple
    code = RIPPLE_CODE if args.code is None else args.code
    if manual and len(manual) != 4:
        raise SystemExit("loop.py: --band, --trim, --vd and --cycles go together")
    two_run = not (manual or args.check or ripple) and args.form == "two-run"

    name = corners.ALIASES.get(args.corner, args.corner)
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        run_name = f"{name}_{args.fref / 1e9:g}g" + (f"_ripple{ripple * 1e3:g}mv" if ripple else "")
        folder = Path(args.out or ROOT / "build" / "loop" / run_name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corners.header(name))
        corners.spiceinit(folder)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        cells = cells_file(folder)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        model_errors, vd_lock, settling = None, None, None
        if args.check:
            band, trim, vd, cycles = 0, 16, 0.0, CHECK_CYCLES
        elif manual:
            band, trim, vd, cycles = args.band, args.trim, args.vd, args.cycles
        else:
            found = from_model(folder, header, cells, args.fref, from_lock=bool(ripple), step=two_run)
            band, trim, vd, cycles = found["band"], found["trim"], found["vd"], found["cycles"]
            model_errors, vd_lock, settling = found["errors"], found["vd_lock"], found.get("settling")
        if not (0 <= band <= 5 and 0 <= trim <= 31):
            raise BenchError(f"band {band} or trim {trim} out of range")
        print(f"band {band}, trim {trim}, preset vd {vd:+.4f} V, {cycles} reference cycles"
              + (f", code {code}, {ripple * 1e3:g} mV of ripple" if ripple else "")
              + (f", two-run form with a step of {STEP_DEG:g} deg" if two_run else ""), file=sys.stderr)
        hierarchy, seeding = None, None
        # the ripple run leaves out the detector seeds' search, which takes more than a quarter of a loop run, so it
        # runs without mismatch unless a seed is named
        worst = abs(args.fref - SEED_FREF) < 1e6 and not manual and not ripple and not two_run
        seed = args.seed or ("worst" if worst else "none")
        if seed != "none" and not args.check:
            if vd_lock is None:
                raise BenchError("a seed needs the model's lock control, so it runs only from the model's search")
            seeding = worst_seed(folder, header, cells, args.fref, band, trim, vd_lock, seed)
            hierarchy = seeded_hierarchy(folder, cells, seeding["seed"])
        from_lock = bool(ripple) or two_run
        compile_logic(folder, band, trim, args.fref, code if ripple else 0,
                      FROM_LOCK_COUNT if from_lock else LOCK_COUNT, preset_band=from_lock)
        step = min(1 / args.fref / STEPS_PER_CYCLE, LONGEST_STEP)
        simulate(folder, deck(header, cells, args.fref, vd, cycles, header_vdd(header), step, hierarchy, ripple,
                              stop=not two_run))
        if args.check:
            print(f"netlist check: the strobe ran {cycles} cycles from power-up", file=sys.stderr)
            return 0
        if ripple:
            results, log = measure_ripple(folder, args.fref, header_vdd(header), ripple)
            results = {"code": code} | results
        elif two_run:
            results, log = measure_step(folder, args.fref, cycles, model_errors, settling)
        else:
            results, log = measure(folder, args.fref, cycles, model_errors)
        log.insert(0, f"step {step * 1e12:.5g} ps")
        if seeding:
            log[1:1] = seeding["log"]
            results = with_seed(results, seeding)
        results = printed_figures(results, judged_figures(args.fref, ripple, seeding is not None,
                                                          model_errors is not None, two_run))
    except BenchError as error:
        raise SystemExit(f"loop.py: {error}")
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"cpu_seconds = {max(cpu, 0.0):.1f}")

    (folder / "loop.log").write_text("\n".join(log) + "\n")
    for line in log:
        print(line, file=sys.stderr)
    print(f"band = {band}")
    print(f"trim = {trim}")
    for key, value in results.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")
    if args.plot:
        plot = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_lock.py"), "--waves", str(folder / "waves.txt"),
                               "--fref", str(args.fref), "--out", args.plot, "--single-scale",
                               "--columns", *(name for _, name in probes(ripple)), "--lock", "lock", "--force",
                               "force_slow",
                               "force_fast", "--skip", str(START_CYCLES),
                               "--title", f"loop run, {name}, {args.fref / 1e9:g} GHz (schematic)"])
        if plot.returncode:
            raise SystemExit("loop.py: the lock plot failed")
    if two_run:
        if results["model_initial_error_deg"] < LEAST_DEG:
            raise SystemExit(f"loop.py: the model's settling run started {results['model_initial_error_deg']:.2f} "
                             f"deg from lock, less than the {LEAST_DEG:g} deg that it must start from")
        if not STEP_DEG / 2 <= results["step_error_deg"] <= 2 * STEP_DEG:
            raise SystemExit(f"loop.py: the transistor run started {results['step_error_deg']:+.2f} deg from lock, "
                             f"where its step is {STEP_DEG:+g} deg")
    elif not ripple and results["initial_error_deg"] < LEAST_DEG:
        raise SystemExit(f"loop.py: the run started {results['initial_error_deg']:.2f} deg from lock, "
                         f"less than the {LEAST_DEG:g} deg that it must start from")
    return 0



def from_model(folder, header, cells, fref, from_lock=False, step=False):
    """Band, trim, preset and run length from the model at the bench's own corner and reference; from_lock
    starts at the search's lock control in place of the preset, and step at the line's lock control STEP_DEG slow,
    after the model's settling run from the preset."""
    import model

    try:
        # the detectors' steering gain depends on the period, so the pump is characterised at the run's reference,
        # and the line at every level only in the band that the search keeps
        binary = model.build(folder / "model")
        searched, _ = model.characterise_kept(folder / "blocks", header, cells, fref,
                                              lambda fitted: int(model.search(binary, fitted, fref)["band"]), JOBS)
        point = model.held_loop(folder / "held", header, cells, binary, searched, fref, JOBS)
        parameters = model.lagged(searched, [point])
        found = model.search(binary, parameters, fref)
        band, trim = int(found["band"]), int(found["trim"])
        x, y, slopes = (parameters[f"line.{band}.{key}"] for key in ("x", "y", "slope"))
        if from_lock:
            vd, predicted = float(found["vd_lock"]), 0.0
        else:
            vd, predicted = preset_control(lambda vd: model.hermite(x, y, slopes, vd), parameters["pump.vd_range"],
                                           fref)
        errors, lock = model.settle(binary, parameters, fref, band, trim, vd, MODEL_CYCLES,
                                    FROM_LOCK_COUNT if from_lock else LOCK_COUNT)
        if step and lock is not None:
            stepped, _ = preset_control(lambda vd: model.hermite(x, y, slopes, vd), parameters["pump.vd_range"],
                                        fref, target=STEP_DEG, least=STEP_DEG / 2)
            step_errors, _ = model.settle(binary, parameters, fref, band, trim, stepped, RELEASE_CYCLES + STEP_CYCLES,
                                          FROM_LOCK_COUNT)
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from None
    if lock is None:
        raise BenchError(f"the model does not lock within {MODEL_CYCLES} cycles from vd {vd:+.4f} V")
    print(f"model: band {band}, trim {trim}, lock {found['lock_cycles']} cycles after a cold start at vd "
          f"{found['vd_lock']:+.4f} V; preset vd {vd:+.4f} V for {predicted:+.1f} deg, lock {lock} cycles after "
          f"release", file=sys.stderr)
    chosen = {"band": band, "trim": trim, "vd": vd, "vd_lock": found["vd_lock"]}
    if from_lock:
        return chosen | {"cycles": ripple_cycles(lock, fref), "errors": None}
    if step:
        return chosen | {"vd": stepped, "cycles": RELEASE_CYCLES + STEP_CYCLES, "errors": step_errors,
                         "settling": {"errors": errors, "lock": lock, "vd": vd}}
    return chosen | {"cycles": run_cycles(lock), "errors": errors}


def worst_seed(folder, header, cells, fref, band, trim, vd_lock, wanted="worst"):
    """The detector bench's seeds on the line's own taps at the search's band, trim and lock control, and the
    one whose offset is largest, or the one wanted."""
    bench = detector.Bench(folder / "detector", header, cells, JOBS)
    (folder / "detector").mkdir(parents=True, exist_ok=True)
    try:
        offsets, nominal, fit, _ = detector.seed_offsets(bench, fref, band, trim, vd_lock)
        pick = detector.largest(offsets) if wanted == "worst" else detector.SEEDS.index(wanted)
    except (detector.BenchError, MeasureError) as error:
        raise BenchError(f"detector seeds: {error}") from None
    seed = detector.SEEDS[pick]
    log = [f"detector seeds at band {band}, trim {trim}, vd {vd_lock:+.4f} V: nominal {nominal:+.3f} ps, "
           + ", ".join(f"{name} {value:+.3f} ps" for name, value in zip(detector.SEEDS, offsets))
           + f"; the run applies {seed}"]
    return {"seed": seed, "index": pick, "offsets": offsets, "nominal": nominal, "log": log}


def with_seed(results, seeding):
    """Figures of a run with the worst seed applied: its static phase error is the row's."""
    figures = dict(results)
    figures["spe_ps"] = figures.pop("spe_nominal_ps")
    figures["worst_seed"] = seeding["index"]
    figures |= {f"detector_{name}_ps": value for name, value in zip(detector.SEEDS, seeding["offsets"])}
    return figures


if __name__ == "__main__":
    sys.exit(main())
