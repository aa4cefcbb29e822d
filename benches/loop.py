#!/usr/bin/env python3
"""Closed-loop run of the DLL in transistors, from a preset band, trim and control voltage with a phase error.

Under signoff the model header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the run folder
from $SIGNOFF_DIR. Outside signoff (make loop) the same deck is built from tools/corner.py and analog/.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import corner as corners  # noqa: E402
from measure import MeasureError, end_tap_record, read_waves  # noqa: E402
from measure.__main__ import frequency  # noqa: E402
from measure.loop import loop_figures  # noqa: E402

LEAVES = ["delay_cell", "bias_vi", "xor_detector", "charge_pump", "rc_timer", "mux2", "interpolator",
          "cml_to_cmos", "tspc_div4", "retime_flop", "window_delay"]
CORE = ["delay_cell", "bias_vi", "xor_detector", "charge_pump"]
HIERARCHY = ["delay_line", "mux_tree", "phase_window", "strobe"]
CONTROLS = ["bt1", "bt2", "bt3", "bt4", "bt5", "trim0", "trim1", "trim2", "trim3", "trim4", "force_slow", "force_fast",
            "rc_start", "osel0", "osel1", "osel2", "esel0", "esel1", "esel2", *(f"w{n}" for n in range(8))]
TAPS = [f"tap{n}" for n in range(9)]
SELECTS = CONTROLS[13:]
PROBES = [("v(clk_p)", "clk_p"), ("v(clk_n)", "clk_n"),
          *((f"v(xdut.{tap}{side})", f"{tap}_{side}") for tap in TAPS for side in "pn"),
          ("v(vcp)", "vcp"), ("v(vcn)", "vcn"), ("v(strobe_p)", "strobe"), ("v(clk_div)", "clk_div"),
          ("v(vdd)", "supply_v"), ("i(vsup)", "supply_i"), ("v(xdut.vbn)", "vbn"), ("v(xdut.vbp)", "vbp"),
          ("v(xdut.xpump.sp)", "summing_p"), ("v(xdut.xpump.sn)", "summing_n")]
# partial figures: the specification's spe_ps waits for the detector and pump mismatch
RENAMED = {"spe_ps": "spe_nominal_ps"}


def presets(corner, fref):
    table = tomllib.loads((ROOT / "benches" / "loop_presets.toml").read_text())
    key = f"{corner}_{fref / 1e9:g}g"
    if key not in table:
        raise SystemExit(f"loop.py: no preset for {key} in benches/loop_presets.toml")
    return table[key]


def netlist(folder, behavioural, leaves):
    parts = ["* cells of the loop run"]
    for leaf in leaves:
        source = ROOT / "benches" / "bringup" / f"{leaf}.sp" if leaf in behavioural else ROOT / "analog" / f"{leaf}.sp"
        parts.append(source.read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def levels(preset):
    band, trim = int(preset["band"]), int(preset["trim"])
    code = int(preset.get("code", 0))
    odd, even, units = selects(code)
    state = {f"bt{n}": n <= band for n in range(1, 6)}
    state |= {f"trim{n}": bool(trim >> n & 1) for n in range(5)}
    state |= {"force_slow": False, "force_fast": False, "rc_start": False}
    state |= {f"osel{n}": bool(odd >> n & 1) for n in range(3)}
    state |= {f"esel{n}": bool(even >> n & 1) for n in range(3)}
    state |= {f"w{n}": n < units for n in range(8)}
    return state


def selects(code):
    """Tree selects and odd units for one code, as the logic will drive them."""
    phase, step = code >> 3 & 15, code & 7
    if phase % 2 == 0:
        even_phase, odd_phase, units = phase, (phase + 1) % 16, step
    else:
        odd_phase, even_phase, units = phase, (phase + 1) % 16, 8 - step
    return tree_select(odd_phase), tree_select(even_phase), units


def tree_select(phase):
    """select bits 1:0 pick the tree's input (tap // 2), bit 2 inverts."""
    tap, inverted = phase % 8, phase >= 8
    return (tap // 2) | (4 if inverted else 0)


def deck(header, cells, fref, preset, cycles, state, tops, core=False):
    period = 1 / fref
    edge = 0.06 * period
    vd = float(preset["vd"])
    stop = cycles * period
    lines = [f"* loop run at {fref / 1e9:g} GHz",
             f".include {header}",
             f".include {cells}",
             *(f".include {path}" for path in tops),
             "",
             "* supply",
             "vsup vdd 0 {vdd}",
             "",
             "* reference clock, cml levels behind 100 ohm",
             f"vclkp clk_p_src 0 pulse({{vdd-0.3}} {{vdd}} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})",
             f"vclkn clk_n_src 0 pulse({{vdd}} {{vdd-0.3}} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})",
             "rclkp clk_p_src clk_p 100",
             "rclkn clk_n_src clk_n 100",
             "",
             "* static controls, each through an inverter",
             ".subckt driver in out vdd vss",
             "Nn1 out in vss vss nmos_rvt nfin=2 l=21n",
             "Np1 out in vdd vdd pmos_rvt nfin=2 l=21n",
             ".ends"]
    for name in CONTROLS:
        lines.append(f"vset_{name} set_{name} 0 {{{'0' if state[name] else 'vdd'}}}")
        lines.append(f"xdrive_{name} set_{name} {name} vdd 0 driver")
    lines += ["",
              "* device under test",
              "xdut clk_p clk_n strobe_p strobe_n clk_div early late rc_done " + " ".join(CONTROLS) + " vcp vcn vdd 0 strobe",
              "",
              "* output loads, one inverter each",
              ".subckt load in vdd vss",
              "Nn1 out in vss vss nmos_rvt nfin=2 l=21n",
              "Np1 out in vdd vdd pmos_rvt nfin=2 l=21n",
              ".ends"]
    for name in ("strobe_p", "strobe_n", "clk_div", "early", "late", "rc_done"):
        lines.append(f"xload_{name} {name} vdd 0 load")
    vcm = float(preset.get("vcm", 0.35))
    summing = float(preset.get("summing", 0))
    probes = [probe for probe, _ in PROBES]
    lines += ["",
              "* preset control: the integrator's outputs and its two summing nodes, as the pump leaves them in hold",
              f".ic v(vcp)={vcm + vd / 2:.4f} v(vcn)={vcm - vd / 2:.4f}"
              + (f" v(xdut.xpump.sp)={summing:.4f} v(xdut.xpump.sn)={summing:.4f}" if summing else ""),
              "",
              "* the dividers have no reset and their dynamic nodes no dc solution, so they start from state 0, and",
              "* the select flops start holding their static inputs, since their keeper loops stall the operating point",
              *([] if core else [".ic v(xdut.xdiv.qb1)=0 v(xdut.xdiv.qb2)=0 v(xdut.xdivdum.qb1)=0 v(xdut.xdivdum.qb2)=0",
                                  *flop_states(state)]),
              "",
              "* at ff and -40 C the output converter's first flip diverged to several volts without a leak on",
              "* every node, so each node gets 1 Tohm, which draws under 1 pA",
              ".options rshunt=1e12",
              f".tran 1p {stop:.6g} 0 1p",
              ".control",
              "run",
              "set wr_singlescale",
              "wrdata waves.txt " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def flop_states(state):
    lines = []
    for name in SELECTS:
        high = "{vdd}" if state[name] else "0"
        low = "0" if state[name] else "{vdd}"
        lines.append(f".ic v(xdut.xrt_{name}.m)={high} v(xdut.xrt_{name}.s)={low}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--fref", type=frequency, default=os.environ.get("SIGNOFF_FREF", "3.2e9"))
    parser.add_argument("--cycles", type=int, default=0)
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--behavioural", default="", help="comma-separated leaves replaced by bring-up models")
    parser.add_argument("--band", type=int, help="bring-up: band in place of the preset's")
    parser.add_argument("--vd", type=float, help="bring-up: starting vcp - vcn in place of the preset's")
    parser.add_argument("--core", action="store_true", help="bring-up: the loop core alone in place of the strobe")
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--check", action="store_true", help="parse the netlist and run two cycles, no figures")
    args = parser.parse_args()
    name = corners.ALIASES.get(args.corner, args.corner)
    preset = presets(name, args.fref)
    if os.environ.get("SIGNOFF_RIPPLE_V"):
        raise SystemExit("loop.py: the supply-ripple run is not built yet, so pp_jitter_ps is not measured")
    if args.band is not None or args.vd is not None:
        if "SIGNOFF_DIR" in os.environ:
            raise SystemExit("loop.py: a preset is never overridden under signoff")
        preset = preset | {key: value for key, value in (("band", args.band), ("vd", args.vd)) if value is not None}
    cycles = 2 if args.check else args.cycles or int(preset["cycles"])

    if "SIGNOFF_DIR" in os.environ:
        folder, header, cells = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        if args.behavioural:
            raise SystemExit("loop.py: bring-up models never run under signoff")
    else:
        folder = Path(args.out or ROOT / "build" / "loop" / f"{name}_{args.fref / 1e9:g}g").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corners.header(name))
        corners.spiceinit(folder)
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        cells = netlist(folder, set(filter(None, args.behavioural.split(","))), CORE if args.core else LEAVES)
    tops = [ROOT / "analog" / f"{name}.sp" for name in HIERARCHY]
    if args.core:
        tops = [ROOT / "benches" / "bringup" / "core.sp"]
    (folder / "loop.sp").write_text(deck(header, cells, args.fref, preset, cycles, levels(preset), tops, args.core))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small", line)]
    if run.returncode or bad:
        print("\n".join(log.splitlines()[-30:]), file=sys.stderr)
        raise SystemExit(f"loop.py: ngspice failed ({run.returncode}): {bad[:3]}")
    if args.check:
        print(f"netlist check: the strobe's operating point and {cycles} cycles ran in {cpu:.1f} s", file=sys.stderr)
        return
    report(folder, args, preset, cycles, cpu)


def report(folder, args, preset, cycles, cpu):
    try:
        waves = read_waves(folder / "waves.txt", [name for _, name in PROBES], single_scale=True)
    except MeasureError as error:
        raise SystemExit(f"loop.py: {error}")
    end = waves.time[-1]
    if end < (cycles - 0.5) / args.fref:
        raise SystemExit(f"loop.py: ngspice stopped at {end * 1e9:.3f} ns of {cycles / args.fref * 1e9:.3f} ns")
    vdd = float(waves["supply_v"][-1])
    figures, failures = loop_figures(waves, args.fref, vdd)
    values = dict(figures)
    for name, reason in failures:
        print(f"loop.py: {name} not computed: {reason}", file=sys.stderr)
    if "lock_error_deg" not in values:
        raise SystemExit("loop.py: the end tap's phase error could not be measured")

    # run log: preset, tap delays, pump and control voltages, cpu time
    vcp, vcn = waves["vcp"], waves["vcn"]
    start_error = first_error(waves, args.fref)
    log = [f"preset band {preset['band']} trim {preset['trim']} vd {preset['vd']} V, {cycles} reference cycles",
           f"initial phase error {start_error:+.2f} deg",
           "tap-to-tap delays over the last 16 cycles, ps: "
           + " ".join(f"{values[name]:.2f}" for name in values if name.startswith("delay_")),
           f"pump outputs vcp {vcp[-1]:.4f} V, vcn {vcn[-1]:.4f} V (vd {vcp[-1] - vcn[-1]:+.4f} V), summing nodes "
           f"{waves['summing_p'][-1]:.4f} and {waves['summing_n'][-1]:.4f} V at the end",
           f"line control vbn {waves['vbn'][-1]:.4f} V, vbp {waves['vbp'][-1]:.4f} V at the end",
           f"ngspice cpu time {cpu:.1f} s"]
    for line in log:
        print(line, file=sys.stderr)
    (folder / "loop.log").write_text("\n".join(log) + "\n")

    for name, value in figures:
        name = RENAMED.get(name, name)
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"initial_error_deg = {abs(start_error):.3f}")
    print(f"cpu_seconds = {cpu:.1f}")
    if abs(start_error) < 30:
        raise SystemExit(f"loop.py: the preset gave {start_error:+.2f} deg, less than the 30 deg that the run must start from")
    if args.plot:
        subprocess.run([sys.executable, str(ROOT / "tools" / "plot_lock.py"), "--waves", str(folder / "waves.txt"),
                        "--fref", str(args.fref), "--out", args.plot, "--single-scale",
                        "--columns", *(name for _, name in PROBES),
                        "--title", f"loop run, {args.corner}, {args.fref / 1e9:g} GHz (schematic)"], check=True)


def first_error(waves, fref):
    record = end_tap_record(waves, fref)
    return float(record.error_deg[1])


if __name__ == "__main__":
    main()
