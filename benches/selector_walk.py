#!/usr/bin/env python3
"""DNL and INL of the strobe over its 128 codes at 3.2 GHz, with the loop closed and the logic in co-simulation."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import threading
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "block"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(1, str(ROOT))

import corner as corners  # noqa: E402
import loop  # noqa: E402
from loop import HIERARCHY, LEAVES, PORTS, SUMMING_DROP, VCM, harness_lines, header_vdd  # noqa: E402
from measure import MeasureError, crossings, differential_crossings, end_tap_phase, read_waves  # noqa: E402
from measure.linearity import (CODES, code_delays, extremes, held_codes, linearity, sweep_order,  # noqa: E402
                               worst)
from mismatch import SIGMA_ONE_FIN_V, MismatchError, mismatched  # noqa: E402

FREF = 3.2e9
SEEDS = ("one", "two", "three")
WRAPPER = ROOT / "benches" / "cosim" / "selector_codes.sv"
PACKAGE = ROOT / "rtl" / "strobe_ctrl_pkg.sv"
STEPS_PER_CYCLE = 200
LONGEST_STEP = 1.5625e-12

# leaves that carry threshold mismatch; of the converters only the output buffer does, and of the flops
# only the select retiming
VARIED = {"delay_cell", "mux2", "edge_shaper", "interpolator"}


def varied(cell, place):
    if cell in VARIED:
        return True
    # the loop's own detectors and pump, as the detector bench varies them; the dummy detectors keep none
    if (cell == "xor_detector" and place[-1] in ("xxora", "xxorb")) or (cell == "charge_pump" and place[-1] == "xpump"):
        return True
    return (cell == "retime_flop" and place[-1].startswith("xrt_")) or (cell == "cml_to_cmos" and place == ("xcout",))


# the line's single-edge runs: both force rails and three levels for each band
LEVELS = (-0.2, 0.0, 0.2)

# reset is released on the first falling edge of clk_div and MODE is written on the fifth, so the pump is
# released about 24 reference cycles in; the first code target follows SETTLE logic cycles later
RELEASE_CYCLES = 24
SETTLE = 8
# each target costs a logic cycle for the register write, and one more before the walk turns
TARGET_CYCLES = 2
TAIL_CYCLES = 3
# a strobe edge counts for its code once every retimed bit has held for this many reference cycles
SETTLE_EDGE_CYCLES = 1.25

BITS = [f"osel{n}" for n in range(3)] + [f"esel{n}" for n in range(3)] + [f"w{n}" for n in range(8)]
PROBES = [("v(clk_p)", "clk_p"), ("v(clk_n)", "clk_n"), ("v(strobe_p)", "strobe_p"), ("v(strobe_n)", "strobe_n"),
          ("v(xdut.tap0p)", "tap0_p"), ("v(xdut.tap0n)", "tap0_n"), ("v(xdut.tap8p)", "tap8_p"),
          ("v(xdut.tap8n)", "tap8_n"), ("v(vcp)", "vcp"), ("v(vcn)", "vcn"), ("v(lock)", "lock"),
          *((f"v(xdut.{name}_q)", name) for name in BITS)]


class BenchError(Exception):
    pass


# code sequence

def walk_cycles(first, last):
    """Logic cycles for the applied code to walk from first to last the shorter way round, up on a tie."""
    distance = (last - first) % CODES
    up = distance <= CODES // 2
    cycles, code = 0, first
    for _ in range(distance if up else CODES - distance):
        following = (code + 1) % CODES if up else (code - 1) % CODES
        # a step across k = 0 takes two logic cycles
        crossing = following % 8 == 0 if up else code % 8 == 0
        cycles += 2 if crossing else 1
        code = following
    return cycles


def parts_for(first, last):
    """Runs that together visit every code from first up to last, each as its CODE targets and the codes it keeps.

    The applied code starts at 0 after reset and the logic takes the shorter way round, up on a tie. The whole
    turn runs as two halves from code 0: one walks up to 64, the other down through the wrap to 65. A shorter
    range walks up from first, which a walk from 0 reaches first."""
    if (first, last) == (0, CODES - 1):
        return [([CODES // 2], sweep_order(0, CODES // 2)), ([CODES // 2 + 1], sweep_order(CODES // 2 + 1, CODES - 1))]
    span = (last - first) % CODES
    if span > CODES // 2:
        raise BenchError(f"codes {first}:{last} span more than half the turn; run 0:127 or a shorter range")
    targets = ([first] if first != 0 else []) + [last]
    return [(targets, sweep_order(first, last))]


def run_cycles(targets):
    """Reference cycles of the run: release, settling, every walk and a tail for the last code's edges."""
    cycles, code = 0, 0
    for target in targets:
        cycles += TARGET_CYCLES + walk_cycles(code, target)
        code = target
    return RELEASE_CYCLES + 4 * (SETTLE + cycles + TAIL_CYCLES)


# band, preset and trim

def band_choice(rails, half_ps):
    """Band that the logic's search keeps, from each band's delay at the slow and fast force rails.

    The first band whose slow rail is late is the candidate if its fast rail is early, and the next slower
    band is kept instead when its fast rail is early too. The lock window is left out."""
    for band, (slow, fast) in enumerate(rails):
        if slow <= half_ps:
            continue
        if fast >= half_ps:
            raise BenchError(f"band {band} is late at both rails ({slow:.1f} and {fast:.1f} ps against {half_ps:.1f})")
        if band + 1 < len(rails) and rails[band + 1][1] < half_ps:
            return band + 1
        return band
    raise BenchError(f"no band reaches {half_ps:.1f} ps at its slow rail")


def lock_control(points, half_ps):
    """Control vd at which the line delay is half the period, by linear interpolation of (vd, delay) points."""
    points = sorted(points)
    for (left, slow), (right, fast) in zip(points, points[1:]):
        if slow >= half_ps >= fast:
            return left + (right - left) * (slow - half_ps) / (slow - fast)
    raise BenchError(f"the band's delay does not pass {half_ps:.1f} ps between its rails")


def band_scales():
    """TRIM_BAND reset values of the logic, band 0 first."""
    text = PACKAGE.read_text()
    found = re.search(r"TRIM_BAND_RESET\s*=\s*\{([^}]*)\}", text)
    if not found:
        raise BenchError(f"{PACKAGE}: no TRIM_BAND_RESET")
    values = [int(value) for value in re.findall(r"8'd(\d+)", found.group(1))]
    if len(values) != 6:
        raise BenchError(f"{PACKAGE}: TRIM_BAND_RESET has {len(values)} values")
    return values[::-1]


def logic_trim(rc_count, scale):
    return min(31, max(0, ((rc_count * scale + 64) >> 7) - 8))


def find_settings(folder, header, cells, fref, jobs=2):
    """Band, preset control and trim of the loop without mismatch, from the line and rc_timer block benches."""
    import line
    import rc

    half_ps = 0.5e12 / fref
    setup = line.make_setup(header=str(header), netlist=str(cells))
    data = line.characterise(setup, folder / "line", levels=LEVELS, jobs=jobs)
    rails = [(row["rail_delay_ps"]["slow"], row["rail_delay_ps"]["fast"]) for row in data["bands"]]
    band = band_choice(rails, half_ps)
    row = data["bands"][band]
    points = [(line.RAILS["slow"], rails[band][0]), *zip(data["vd"], row["delay_ps"]), (line.RAILS["fast"], rails[band][1])]
    vd = lock_control(points, half_ps)

    arguments = types.SimpleNamespace(header=str(header), netlist=str(cells), corner=None)
    timer = rc.simulate(arguments, folder / "rc", corner="unused", restart=False)
    count = math.ceil(timer["t_rc_ns"] * 1e-9 * fref / 4)
    trim = logic_trim(count, band_scales()[band])
    log = [f"line bands at the rails, ps: " + ", ".join(f"{slow:.1f}/{fast:.1f}" for slow, fast in rails),
           f"band {band} kept by the search rule at {half_ps:.2f} ps, lock control vd {vd:+.4f} V from "
           + " ".join(f"({x:+.2f} V, {y:.1f} ps)" for x, y in points),
           f"rc_timer {timer['t_rc_ns']:.3f} ns, RC_COUNT {count}, TRIM_BAND{band} {band_scales()[band]}, trim {trim}",
           f"line bench cpu {data['cpu_seconds']:.1f} s"]
    return band, vd, trim, log


# netlist with mismatch

def subckt_text(text, name):
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends[^\n]*$", text, flags=re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no subcircuit {name}")
    return found[0]


def resolved(text, name, values):
    """A leaf with its instance parameters written in, so that each fin count is a number."""
    block = subckt_text(text, name)
    head, _, body = block.partition("\n")
    defaults = dict(re.findall(r"(\w+)=(\S+)", head))
    defaults.update(values)
    head = re.sub(r"\s+\w+=\S+", "", head)
    for key, value in defaults.items():
        body = body.replace("{" + key + "}", value)
    return head + "\n" + body


def expanded(hierarchy, cells, seed, name="strobe", path=()):
    """The hierarchy below name, with a mismatched copy of every varied leaf instance.

    Returns the new subcircuit name and the definitions it needs, children first."""
    block = subckt_text(hierarchy, name)
    suffix = "_" + "_".join(path) if path else "_top"
    lines, definitions = seeded_lines(block.splitlines(), hierarchy, cells, seed, path)
    text = "\n".join(lines)
    text = re.sub(rf"^(\.subckt|\.ends) {name}\b", rf"\g<1> {name}{suffix}", text, flags=re.M)
    return name + suffix, definitions + [text]


def seeded_lines(lines, hierarchy, cells, seed, path=()):
    """Lines of a subcircuit or a deck with each varied leaf instance, and each hierarchy instance below, put on
    its own mismatched copy; the copies' definitions, children first."""
    definitions, out = [], []
    for line in lines:
        if not line.lower().startswith("x"):
            out.append(line)
            continue
        code, _, comment = line.partition("$")
        tokens = code.split()
        cell_at = max(index for index, token in enumerate(tokens) if "=" not in token)
        cell, instance = tokens[cell_at], tokens[0]
        place = path + (instance,)
        if cell in HIERARCHY:
            child, needed = expanded(hierarchy, cells, seed, cell, place)
            definitions += needed
            tokens[cell_at] = child
        elif varied(cell, place):
            values = dict(token.split("=", 1) for token in tokens[cell_at + 1:])
            source = resolved(cells, cell, values) if values else subckt_text(cells, cell)
            variant = "_" + "_".join(place)
            try:
                definitions.append(mismatched(source, cell, f"{seed}/{'/'.join(place)}", variant))
            except MismatchError as error:
                raise BenchError(str(error)) from None
            tokens = tokens[:cell_at] + [cell + variant]
        out.append(" ".join(tokens) + (f" ${comment}" if comment else ""))
    return out, definitions


def seed_netlist(folder, cells_path, seed):
    hierarchy = "\n".join((ROOT / "analog" / f"{name}.sp").read_text() for name in HIERARCHY)
    cells = Path(cells_path).read_text()
    if seed is None:
        top, definitions = "strobe", [hierarchy]
    else:
        top, definitions = expanded(hierarchy, cells, seed)
    path = folder / "strobe_mismatch.spice"
    path.write_text("\n\n".join(definitions) + "\n")
    return path, top


# run

def compile_logic(folder, band, trim, targets):
    try:
        sources = loop.logic_sources(WRAPPER)
    except loop.BenchError as error:
        raise BenchError(str(error)) from None
    if not 1 <= len(targets) <= 2:
        raise BenchError(f"{len(targets)} code targets, the wrapper takes 1 or 2")
    values = {"BAND": band, "TRIM": trim, "SETTLE": SETTLE, "TARGETS": len(targets),
              **{f"TARGET{index}": target for index, target in enumerate(targets)}}
    command = ["iverilog", "-g2012", "-s", "selector_codes", "-o", str(folder / "selector_codes.vvp"),
               *(f"-Pselector_codes.{key}={value}" for key, value in values.items()), *map(str, sources), str(WRAPPER)]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
    if run.returncode or not (folder / "selector_codes.vvp").is_file():
        raise BenchError(f"iverilog failed ({run.returncode}): {' '.join((run.stdout + run.stderr).split()[-20:])}")


def deck(header, cells, netlist, top, fref, vd, cycles, seed):
    period = 1 / fref
    step = min(period / STEPS_PER_CYCLE, LONGEST_STEP)
    lines = [f"* selector run at {fref / 1e9:g} GHz, mismatch seed {seed}",
             f".include {header}",
             f".include {cells}",
             f".include {netlist}",
             "",
             "vsup vdd 0 {vdd}",
             "vbench vbench 0 {vdd}",
             "",
             *harness_lines(period, '"selector_codes.vvp"'),
             "",
             "xdut " + " ".join(PORTS) + f" {top}",
              "",
              "* from power-up with the control preset at the lock point found without mismatch",
              f".ic v(vcp)={VCM + vd / 2:.4f} v(vcn)={VCM - vd / 2:.4f} v(xdut.xpump.sp)={{vdd-{SUMMING_DROP}}} "
              f"v(xdut.xpump.sn)={{vdd-{SUMMING_DROP}}}",
              "",
              f".tran {step:.6g} {cycles * period:.6g} 0 {step:.6g} uic",
              ".control",
              "run",
              "set wr_singlescale",
              "wrdata waves.txt " + " ".join(probe for probe, _ in PROBES),
              "rusage all",
              "echo \"selector run done\"",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, name="selector", done="selector run done"):
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|time reversal", line)]
    if run.returncode or bad or done not in run.stdout:
        raise BenchError(f"ngspice failed ({run.returncode}) in {folder}: {bad[:3]}")


def measure(folder, fref, cycles, kept, vdd):
    try:
        waves = read_waves(folder / "waves.txt", [name for _, name in PROBES], single_scale=True)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    period = 1 / fref
    if waves.time[-1] < cycles * period * (1 - 1e-6):
        raise BenchError(f"ngspice stopped at {waves.time[-1] * 1e9:.3f} ns of {cycles * period * 1e9:.3f} ns")
    try:
        reference = differential_crossings(waves.time, waves["clk_p"], waves["clk_n"], "rise", 0.02)
        edges = differential_crossings(waves.time, waves["strobe_p"], waves["strobe_n"], "rise", 0.05)
        # code 0 is held from reset, so its edges count only in the logic cycle before the first step, once
        # the loop has settled
        bits = {name: waves[name] for name in BITS}
        moves = [moment for name in BITS for edge in ("rise", "fall")
                 for moment in crossings(waves.time, bits[name], vdd / 2, edge) if moment > RELEASE_CYCLES * period]
        if not moves:
            raise BenchError("the retimed selects and weights never move after release")
        start = min(moves) - 4 * period
        edges = edges[edges > start]
        codes = held_codes(waves.time, bits, vdd / 2, edges,
                           SETTLE_EDGE_CYCLES * period)
        delays = code_delays(edges, codes, reference, period)
        phase = end_tap_phase(differential_crossings(waves.time, waves["tap0_p"], waves["tap0_n"], "rise", 0.02),
                              differential_crossings(waves.time, waves["tap8_p"], waves["tap8_n"], "rise", 0.02),
                              fref)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    missing = [code for code in kept if code not in delays]
    if missing:
        raise BenchError(f"no settled strobe edge for codes {missing[:8]}")
    sweep = phase.start >= start
    lock_low = crossings(waves.time, waves["lock"], vdd / 2, "fall")
    return {"delays": {code: delays[code][0] for code in kept}, "edges": {code: delays[code][1] for code in kept},
            "end_tap_deg": extremes(phase.error_deg[sweep]) if sweep.any() else (math.nan, math.nan),
            "lock_lost": bool(len(lock_low) and lock_low[-1] > edges[0])}


def run_part(folder, header, cells, seed, band, vd, trim, targets, kept, fref):
    folder.mkdir(parents=True, exist_ok=True)
    netlist, top = seed_netlist(folder, cells, seed)
    cycles = run_cycles(targets)
    compile_logic(folder, band, trim, targets)
    before = child_cpu()
    simulate(folder, deck(header, cells, netlist, top, fref, vd, cycles, seed))
    cpu = child_cpu() - before
    return measure(folder, fref, cycles, kept, header_vdd(header)) | {"cpu": cpu, "cycles": cycles}


def merged(parts, order, wrap, fref):
    """Linearity of one seed from the delays of its runs, with the end tap and lock flag of each run."""
    delays = {}
    for part in parts:
        delays.update(part["delays"])
    try:
        result = linearity(delays, 1 / fref, order, wrap)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    ends = [value for part in parts for value in part["end_tap_deg"]]
    result["end_tap_deg"] = (max(ends), min(ends))
    result["lock_lost"] = any(part["lock_lost"] for part in parts)
    result["cpu"] = sum(part["cpu"] for part in parts)
    result["cycles"] = sum(part["cycles"] for part in parts)
    return result


CPU_LOCK = threading.Lock()


def child_cpu():
    with CPU_LOCK:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime


def code_range(text):
    found = re.fullmatch(r"(\d+):(\d+)", text)
    if not found:
        raise argparse.ArgumentTypeError(f"{text!r} is not first:last")
    first, last = int(found[1]), int(found[2])
    if not (0 <= first < CODES and 0 <= last < CODES and first != last):
        raise argparse.ArgumentTypeError(f"{text!r}: codes from 0 to {CODES - 1}, first and last differ")
    return first, last


def report(seed, result, log):
    positive, negative = extremes([value for _, value in result["dnl"]])
    inl_positive, inl_negative = extremes([value for _, value in result["inl"]])
    log.append(f"seed {seed}: dnl {positive:+.3f} / {negative:+.3f} LSB, inl {inl_positive:+.3f} / "
               f"{inl_negative:+.3f} LSB, end tap {result['end_tap_deg'][1]:+.2f} to {result['end_tap_deg'][0]:+.2f} "
               f"deg during the sweep, lock flag {'lost' if result['lock_lost'] else 'held'} during the sweep")
    log.append(f"seed {seed} dnl by code: " + " ".join(f"{code}:{value:+.3f}" for code, value in result["dnl"]))
    log.append(f"seed {seed} inl by code: " + " ".join(f"{code}:{value:+.3f}" for code, value in result["inl"]))
    print(f"dnl_lsb_{seed} = {result['dnl_worst']:.4f}")
    print(f"inl_lsb_{seed} = {result['inl_worst']:.4f}")
    print(f"dnl_max_lsb_{seed} = {positive:.4f}")
    print(f"dnl_min_lsb_{seed} = {negative:.4f}")
    print(f"inl_max_lsb_{seed} = {inl_positive:.4f}")
    print(f"inl_min_lsb_{seed} = {inl_negative:.4f}")
    print(f"cpu_seconds_{seed} = {result['cpu']:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--code", type=code_range, default=(0, CODES - 1),
                        help="development: first:last codes; the whole turn 0:127 also takes the wrap")
    parser.add_argument("--seeds", nargs="+", default=list(SEEDS), help="development: mismatch seeds, or none")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", help="write code, dnl and inl of every seed to this file")
    parser.add_argument("--band", type=int, help="development: band in place of the block benches' choice")
    parser.add_argument("--trim", type=int, help="development: trim in place of the block benches' choice")
    parser.add_argument("--vd", type=float, help="development: preset control in place of the block benches'")
    args = parser.parse_args()
    manual = [value for value in (args.band, args.trim, args.vd) if value is not None]
    signoff = "SIGNOFF_DIR" in os.environ
    if signoff and (manual or args.code != (0, CODES - 1) or args.seeds != list(SEEDS)):
        raise SystemExit("selector_walk.py: under signoff the bench runs every code and the three seeds")
    if manual and len(manual) != 3:
        raise SystemExit("selector_walk.py: --band, --trim and --vd go together")
    if not 1 <= args.jobs <= 2:
        raise SystemExit("selector_walk.py: --jobs is 1 or 2")

    name = corners.ALIASES.get(args.corner, args.corner)
    folder, header, cells = corners.run_folder(args.out or ROOT / "build" / "selector" / name, name, LEAVES)

    first, last = args.code
    wrap = (first, last) == (0, CODES - 1)
    order = sweep_order(first, last)
    seeds = [None if seed == "none" else seed for seed in args.seeds]
    print(f"mismatch: threshold sigma {SIGMA_ONE_FIN_V * 1e3:g} mV for one fin over the root of the fin count, "
          f"on every device of the line cells, the loop's detectors and pump, the trees, interpolator, output "
          f"buffer and retime flops; seeds "
          f"{', '.join(str(seed) for seed in seeds)}", file=sys.stderr)

    before = child_cpu()
    log, results = [], {}
    try:
        if manual:
            band, vd, trim = args.band, args.vd, args.trim
            log.append(f"band {band}, trim {trim}, preset vd {vd:+.4f} V given by hand")
        else:
            band, vd, trim, found = find_settings(folder / "blocks", header, cells, FREF)
            log += found
        if not (0 <= band <= 5 and 0 <= trim <= 31):
            raise BenchError(f"band {band} or trim {trim} out of range")
        parts = parts_for(first, last)
        log.append(f"codes {first} to {last}{' and the wrap' if wrap else ''} in {len(parts)} run(s) a seed: "
                   + "; ".join(f"CODE targets {targets} keeping {kept[0]} to {kept[-1]}, {run_cycles(targets)} "
                               f"reference cycles" for targets, kept in parts))
        for line in log:
            print(line, file=sys.stderr)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {(seed, index): pool.submit(run_part, folder / f"seed_{seed}" / f"part{index}", header, cells,
                                                  seed, band, vd, trim, targets, kept, FREF)
                       for seed in seeds for index, (targets, kept) in enumerate(parts)}
            failures, done = [], {}
            for (seed, index), future in futures.items():
                try:
                    done[seed, index] = future.result()
                except (BenchError, MeasureError) as error:
                    failures.append(f"seed {seed} run {index}: {error}")
        if failures:
            raise BenchError("; ".join(failures))
        for seed in seeds:
            results[seed] = merged([done[seed, index] for index in range(len(parts))], order, wrap, FREF)
    except BenchError as error:
        print(f"cpu_seconds = {child_cpu() - before:.1f}")
        raise SystemExit(f"selector_walk.py: {error}")

    for seed, result in results.items():
        report(seed, result, log)
    dnl = worst([result["dnl_worst"] for result in results.values()])
    inl = worst([result["inl_worst"] for result in results.values()])
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"codes = {len(order)}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"lock_held = {int(not any(result['lock_lost'] for result in results.values()))}")
    print(f"cpu_seconds = {child_cpu() - before:.1f}")
    (folder / "selector.log").write_text("\n".join(log) + "\n")
    for line in log[-3 * len(results):]:
        if "by code" not in line:
            print(line, file=sys.stderr)
    if args.table:
        rows = ["seed code dnl_lsb inl_lsb"]
        for seed, result in results.items():
            dnl_by_code = dict(result["dnl"])
            for code, value in result["inl"]:
                step = dnl_by_code.get(code)
                rows.append(f"{seed} {code} {'nan' if step is None else format(step, '.5f')} {value:.5f}")
        Path(args.table).write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
