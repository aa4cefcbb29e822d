#!/usr/bin/env python3
"""Power of the synthesised logic from OpenSTA, with the port activity of the co-simulation."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "strobe_ctrl"
CLOCK = "clk"
PERIOD_PS = 1250.0
# each output drives 1 fF of wire and a 2-fin inverter, about two thirds of the 3-fin INVx1's 0.62 fF
OUTPUT_LOAD_FF = 1.5
# the edge of the bridges that feed the logic in the loop bench
INPUT_SLEW_PS = 15.0
END_MARK = "logic_power end"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})%$")
SHARES = re.compile(rf"^\s*({NUMBER})%\s+({NUMBER})%\s+({NUMBER})%$")


class PowerError(Exception):
    pass


@dataclass
class Activity:
    cycles: int
    time_ps: float
    ports: dict = field(default_factory=dict)

    def per_cycle(self, name):
        """Transitions per clock cycle and duty of one port bit."""
        if name not in self.ports:
            raise PowerError(f"no activity for port {name}")
        toggles, high_ps = self.ports[name]
        return toggles / self.cycles, high_ps / self.time_ps


@dataclass
class Estimate:
    total_w: float
    groups: dict
    outputs: dict

    @property
    def total_mw(self):
        return self.total_w * 1e3


def read_activity(path):
    """The wrapper's table: cycles, time_ps, a header, one row a port bit (toggles, high_ps), and end."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PowerError(f"cannot read the activity table {path}: {error}") from None
    if len(lines) < 4:
        raise PowerError(f"{path}: the activity table is too short")

    def value(line, key, kind):
        words = line.split()
        if len(words) != 2 or words[0] != key:
            raise PowerError(f"{path}: expected '{key} VALUE', read '{line}'")
        try:
            return kind(words[1])
        except ValueError:
            raise PowerError(f"{path}: {key} '{words[1]}' is no number") from None

    cycles = value(lines[0], "cycles", int)
    time_ps = value(lines[1], "time_ps", float)
    if cycles < 1 or not time_ps > 0 or not math.isfinite(time_ps):
        raise PowerError(f"{path}: a run of {cycles} cycles and {time_ps} ps holds no activity")
    if lines[2].split() != ["port", "toggles", "high_ps"]:
        raise PowerError(f"{path}: no table header, read '{lines[2]}'")
    if lines[-1] != "end":
        raise PowerError(f"{path}: the table has no end line, so it was cut short")

    activity = Activity(cycles, time_ps)
    for line in lines[3:-1]:
        words = line.split()
        if len(words) != 3 or not re.fullmatch(r"[A-Za-z_]\w*(\[\d+\])?", words[0]):
            raise PowerError(f"{path}: unparsed row '{line}'")
        try:
            toggles, high_ps = int(words[1]), float(words[2])
        except ValueError:
            raise PowerError(f"{path}: unparsed row '{line}'") from None
        if words[0] in activity.ports:
            raise PowerError(f"{path}: port {words[0]} listed twice")
        if toggles < 0 or not 0 <= high_ps <= time_ps * (1 + 1e-9):
            raise PowerError(f"{path}: row '{line}' is out of range for a run of {time_ps} ps")
        activity.ports[words[0]] = (toggles, high_ps)

    # the clock toggles twice a cycle, less the first rise out of x and at most one edge at the table's ends
    if CLOCK not in activity.ports:
        raise PowerError(f"{path}: no row for the clock {CLOCK}")
    if abs(activity.ports[CLOCK][0] - 2 * cycles) > 4:
        raise PowerError(f"{path}: {activity.ports[CLOCK][0]} clock toggles in {cycles} cycles")
    return activity


def power_script(netlist, libraries, activity, period_ps=PERIOD_PS, output_load_ff=OUTPUT_LOAD_FF,
                 input_slew_ps=INPUT_SLEW_PS):
    """OpenSTA commands for the estimate; every input port but the clock takes its activity from the table."""
    if not libraries:
        raise PowerError("no liberty files")
    rows = []
    for name in sorted(activity.ports):
        toggles, duty = activity.per_cycle(name)
        rows.append(f"  {{{name}}} {{{toggles:.9g} {duty:.9g}}}")
    lines = [*(f"read_liberty {{{library}}}" for library in libraries),
             f"read_verilog {{{netlist}}}",
             f"link_design {TOP}",
             f"create_clock -name {CLOCK} -period {period_ps:g} [get_ports {CLOCK}]",
             f"set_input_transition {input_slew_ps:g} [all_inputs]",
             f"set_load {output_load_ff:g} [all_outputs]",
             "",
             "array set cosim {",
             *rows,
             "}",
             "",
             "# activity per clock period and duty, from the co-simulation",
             "foreach port [all_inputs -no_clocks] {",
             "  set name [get_full_name $port]",
             "  if {![info exists cosim($name)]} {",
             "    error \"no activity for the input port $name\"",
             "  }",
             "  lassign $cosim($name) toggles duty",
             "  set_power_activity -input_ports $port -activity $toggles -duty $duty",
             "}",
             "",
             "report_power -digits 6",
             "",
             "# queried after the report, because queries before it made OpenSTA propagate again",
             "# and doubled its run time",
             "foreach port [all_inputs -no_clocks] {",
             "  set name [get_full_name $port]",
             "  puts \"input $name [lindex $cosim($name) 0] [get_property $port activity]\"",
             "}",
             "foreach port [all_outputs] {",
             "  puts \"output [get_full_name $port] [get_property $port activity]\"",
             "}",
             f"puts \"{END_MARK}\""]
    return "\n".join(lines) + "\n"


def parse_report(text):
    """Total and group power in W from report_power; anything unexpected in its table raises."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if re.match(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$",
                                                           line)]
    if len(heads) != 1:
        raise PowerError(f"{len(heads)} power tables in the report, expected one")
    head = heads[0]
    if head + 2 >= len(lines) or not re.match(r"^\s*Power\s+Power\s+Power\s+Power \(Watts\)\s*$", lines[head + 1]):
        raise PowerError("the power table does not state its unit as Watts")
    if not re.fullmatch(r"-{20,}", lines[head + 2].strip()):
        raise PowerError(f"unparsed line under the power table's header: '{lines[head + 2]}'")

    groups = {}
    index = head + 3
    while index < len(lines) and not re.fullmatch(r"-{20,}", lines[index].strip()):
        found = ROW.match(lines[index].strip())
        if not found:
            raise PowerError(f"unparsed line in the power table: '{lines[index]}'")
        if found.group(1) in groups:
            raise PowerError(f"group {found.group(1)} listed twice in the power table")
        groups[found.group(1)] = [float(found.group(n)) for n in range(2, 6)]
        index += 1
    if index + 1 >= len(lines):
        raise PowerError("the power table has no total")
    found = ROW.match(lines[index + 1].strip())
    if not found or found.group(1) != "Total":
        raise PowerError(f"the power table has no total, read '{lines[index + 1]}'")
    internal, switching, leakage, total = (float(found.group(n)) for n in range(2, 6))
    if not SHARES.match(lines[index + 2] if index + 2 < len(lines) else ""):
        raise PowerError("the power table ends without its shares line")

    if not groups:
        raise PowerError("the power table lists no group")
    if not all(math.isfinite(x) and x >= 0 for x in (internal, switching, leakage, total)):
        raise PowerError(f"the total row holds a negative or undefined figure: '{lines[index + 1]}'")
    tolerance = 1e-3 * total + 1e-12
    if abs(internal + switching + leakage - total) > tolerance:
        raise PowerError(f"internal, switching and leakage do not add up to the total {total:g} W")
    if abs(sum(row[3] for row in groups.values()) - total) > tolerance:
        raise PowerError(f"the groups do not add up to the total {total:g} W")
    if not total > 0:
        raise PowerError("the report gives no power at all")
    return total, {name: row[3] for name, row in groups.items()}


def parse_activity_lines(text, kind):
    """Rows 'kind NAME ... TRANSITIONS_PER_S DUTY ORIGIN' that the script prints."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != kind:
            continue
        try:
            found[words[1]] = (float(words[-3]), float(words[-2]), words[-1], words[2:-3])
        except (IndexError, ValueError):
            raise PowerError(f"unparsed {kind} line: '{line}'") from None
    return found


def estimate(netlist, library_dir, activity_path, period_ps=PERIOD_PS, folder=None,
             output_load_ff=OUTPUT_LOAD_FF, input_slew_ps=INPUT_SLEW_PS):
    """Run OpenSTA on the netlist and return the Estimate; every failure raises PowerError."""
    netlist, library_dir = Path(netlist).resolve(), Path(library_dir).resolve()
    if not netlist.is_file():
        raise PowerError(f"no netlist {netlist}")
    libraries = sorted(library_dir.glob("*.lib"))
    if not libraries:
        raise PowerError(f"no liberty files in {library_dir}")
    if shutil.which("sta") is None:
        raise PowerError("OpenSTA (sta) is not on PATH")
    activity = read_activity(activity_path)

    with tempfile.TemporaryDirectory(prefix="logic_power_") as scratch:
        work = Path(folder) if folder else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        script = work / "power.tcl"
        script.write_text(power_script(netlist, libraries, activity, period_ps, output_load_ff, input_slew_ps))
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
        (work / "sta.log").write_text(log)
    if run.returncode:
        tail = [line for line in log.splitlines() if not line.startswith("Warning")][-5:]
        raise PowerError(f"OpenSTA failed ({run.returncode}): {' | '.join(tail)}")
    if END_MARK not in run.stdout.splitlines():
        raise PowerError("OpenSTA stopped before the end of the script")

    # the activity that OpenSTA took must be the table's, per clock period
    inputs = parse_activity_lines(run.stdout, "input")
    for name, (rate, _, origin, requested) in inputs.items():
        expected = float(requested[0]) / (period_ps * 1e-12)
        if origin != "user" or abs(rate - expected) > 1e-3 * expected + 1.0:
            raise PowerError(f"OpenSTA holds {rate:g}/s ({origin}) on {name}, the table asks {expected:g}/s")
    if not inputs:
        raise PowerError("OpenSTA annotated no input port")

    total, groups = parse_report(run.stdout)
    outputs = {name: (rate * period_ps * 1e-12, duty)
               for name, (rate, duty, _, _) in parse_activity_lines(run.stdout, "output").items()}
    return Estimate(total, groups, outputs)


def logic_power_mw(netlist, library_dir, activity_path, period_ps=PERIOD_PS, folder=None):
    """Logic power in mW at the clock period, from the co-simulation's port activity."""
    return estimate(netlist, library_dir, activity_path, period_ps, folder).total_mw


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "rtl" / "strobe_ctrl.netlist.v"))
    parser.add_argument("--lib", default=str(ROOT / "build" / "rtl" / "lib"),
                        help="folder of the unpacked typical libraries")
    parser.add_argument("--activity", required=True, help="table written by the co-simulation wrapper")
    parser.add_argument("--period-ps", type=float, default=PERIOD_PS)
    parser.add_argument("--out", help="folder for the script and the OpenSTA log")
    args = parser.parse_args(argv)
    try:
        result = estimate(args.netlist, args.lib, args.activity, args.period_ps, args.out)
        activity = read_activity(args.activity)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    # propagation knows nothing of the logic's state, so its output activity is set against the co-simulation's
    simulated = sum(activity.per_cycle(name)[0] for name in result.outputs if name in activity.ports)
    propagated = sum(rate for rate, _ in result.outputs.values())
    print(f"cycles = {activity.cycles}")
    print(f"output_toggles_per_cycle_cosim = {simulated:.4g}")
    print(f"output_toggles_per_cycle_propagated = {propagated:.4g}")
    for name, watts in result.groups.items():
        print(f"{name.lower()}_mw = {watts * 1e3:.4g}")
    print(f"logic_power_mw = {result.total_mw:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
