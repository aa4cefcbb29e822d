#!/usr/bin/env python3
"""The logic through the stock OpenROAD flow: routed slack at the slow and fast corners, route violations and power."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic_power  # noqa: E402

WORK = ROOT / "build" / "flow"
RUN = ROOT / "flow" / "run.sh"
REPORT = ROOT / "flow" / "report.tcl"
SYNTH = ROOT / "rtl" / "synth.tcl"
ROUTE_REPORT = WORK / "reports" / "asap7" / "strobe_ctrl" / "base" / "5_route_drc.rpt"
END_MARK = "flow report end"
PERIOD_PS = 1250.0

# transitions per clock cycle and duty of every input but the clock and the reset, which is held released
ACTIVITY = 0.1
DUTY = 0.5
ESTIMATE_CYCLES = 1000

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a larger slack means that no path was timed at all
LARGEST_SLACK_NS = 1e3


class FlowError(Exception):
    pass


def figure(text, name, kind=float):
    """The one line 'name = number' of a report; none, two or an unparsed one raise."""
    lines = [line for line in text.splitlines() if re.match(rf"^{name}\s*=", line)]
    if len(lines) != 1:
        raise FlowError(f"{len(lines)} lines '{name} = ...' in the report, expected one")
    found = re.fullmatch(rf"{name}\s*=\s*({NUMBER})\s*", lines[0])
    if not found:
        raise FlowError(f"unparsed line '{lines[0]}'")
    try:
        value = kind(found.group(1))
    except ValueError:
        raise FlowError(f"'{lines[0]}' is no {kind.__name__}") from None
    if not math.isfinite(value):
        raise FlowError(f"'{lines[0]}' is not finite")
    return value


def finished(text, corner):
    if END_MARK not in text.splitlines():
        raise FlowError(f"the {corner} report stopped before its end")


def slack(text, name, corner):
    value = figure(text, name)
    if abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"{name} of {value:g} ns at the {corner} corner: no path was timed")
    return value


def parse_slow(text):
    """Worst setup slack in ns from the slow corner's report."""
    finished(text, "slow")
    return slack(text, "setup_slack_ns", "slow")


def route_violations(path):
    """Markers in the detailed router's last report: each a 'violation type' line with its sources and box."""
    violations = 0
    for line in Path(path).read_text().splitlines():
        if line.startswith("violation type: "):
            violations += 1
        elif line.strip() and not re.match(r"^\s+(srcs:|bbox = |comment:)", line):
            raise FlowError(f"unparsed line in {Path(path).name}: '{line}'")
    return violations


def parse_fast(text):
    """Worst hold slack in ns from the fast corner's report."""
    finished(text, "fast")
    return slack(text, "hold_slack_ns", "fast")


def parse_typical(text):
    """Total power in mW from the typical corner's report."""
    finished(text, "typical")
    try:
        total, _ = logic_power.parse_report(text)
    except logic_power.PowerError as error:
        raise FlowError(f"typical report: {error}") from None
    return total * 1e3


def report(corner, log):
    """One corner's session of flow/report.tcl on the routed design."""
    environment = dict(os.environ, FLOW_WORK=str(WORK), REPORT_CORNER=corner, FLOW_ACTIVITY=f"{ACTIVITY:g}",
                       FLOW_DUTY=f"{DUTY:g}")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(REPORT)], cwd=WORK, env=environment,
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        raise FlowError(f"the {corner} report failed ({run.returncode}), see {log}")
    return run.stdout


def activity_table(path, inputs):
    """The estimate's port table at the bench's activity: the clock, the reset held high and every other input."""
    time_ps = ESTIMATE_CYCLES * PERIOD_PS
    rows = [f"cycles {ESTIMATE_CYCLES}", f"time_ps {time_ps:.1f}", "port toggles high_ps",
            f"clk {2 * ESTIMATE_CYCLES} {time_ps / 2:.1f}", f"rst_n 0 {time_ps:.1f}"]
    rows += [f"{name} {round(ACTIVITY * ESTIMATE_CYCLES)} {DUTY * time_ps:.1f}" for name in inputs]
    path.write_text("\n".join(rows + ["end"]) + "\n")


def input_bits(netlist):
    """Input port bits of the synthesised netlist, the clock and the reset aside."""
    bits = []
    for found in re.finditer(r"^\s*input\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", Path(netlist).read_text(), re.M):
        high, low, name = found.groups()
        if name in ("clk", "rst_n"):
            continue
        bits += [name] if high is None else [f"{name}[{i}]" for i in range(int(high), int(low) - 1, -1)]
    if not bits:
        raise FlowError(f"{netlist} has no input ports")
    return bits


def rtl_libraries():
    """The typical libraries of the Makefile's logic synthesis, which the loop bench's estimate reads."""
    run = subprocess.run(["make", "-s", "--no-print-directory", "--eval",
                          "flow-libraries: ; @echo $(RTL_LIB_SOURCE) $(RTL_LIBS)", "flow-libraries"],
                         cwd=ROOT, capture_output=True, text=True)
    words = run.stdout.split()
    if run.returncode or len(words) < 2:
        raise FlowError(f"the Makefile gives no synthesis libraries: {run.stderr.strip()}")
    source = Path(words[0])
    libraries = []
    for name in words[1:]:
        packed, plain = source / f"{name}.lib.gz", source / f"{name}.lib"
        if not (packed.is_file() or plain.is_file()):
            raise FlowError(f"no library {name} in {source}")
        libraries.append(packed if packed.is_file() else plain)
    return libraries


def estimate_mw():
    """The loop bench's estimate (OpenSTA on the Yosys netlist for the typical libraries) at this activity."""
    folder = WORK / "estimate"
    library_dir = folder / "lib"
    library_dir.mkdir(parents=True)
    for library in rtl_libraries():
        target = library_dir / library.name.removesuffix(".gz")
        if library.suffix == ".gz":
            with open(target, "wb") as out:
                if subprocess.run(["gunzip", "-c", str(library)], stdout=out).returncode:
                    raise FlowError(f"cannot unpack {library}")
        else:
            shutil.copy(library, target)
    run = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), "-c", str(SYNTH)], cwd=ROOT,
                         env=dict(os.environ, TMPDIR="/tmp", RTL_LIB_DIR=str(library_dir), RTL_BUILD_DIR=str(folder)),
                         capture_output=True, text=True)
    if run.returncode:
        raise FlowError(f"synthesis for the estimate failed, see {folder / 'synth.log'}")
    netlist = folder / "strobe_ctrl.netlist.v"
    activity_table(folder / "activity.txt", input_bits(netlist))
    try:
        return logic_power.logic_power_mw(netlist, library_dir, folder / "activity.txt", PERIOD_PS, folder / "power")
    except logic_power.PowerError as error:
        raise FlowError(f"estimate: {error}") from None


def library_lists(path):
    lists = {}
    for line in Path(path).read_text().splitlines():
        found = re.fullmatch(r"(\w+): (.+)", line)
        if found:
            lists[found.group(1)] = found.group(2).split()
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "TC_NLDM_LIB_FILES"):
        if not lists.get(name):
            raise FlowError(f"{path}: no list {name}")
    return lists


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run = subprocess.run(["bash", str(RUN)], cwd=ROOT, capture_output=True, text=True)
        (ROOT / "build").mkdir(exist_ok=True)
        (ROOT / "build" / "flow.log").write_text(run.stdout + run.stderr)
        if run.returncode:
            raise FlowError(f"flow/run.sh failed ({run.returncode}), see build/flow.log")
        library_lists(WORK / "libraries.txt")
        setup_ns = parse_slow(report("slow", WORK / "report_slow.log"))
        violations = route_violations(ROUTE_REPORT)
        hold_ns = parse_fast(report("fast", WORK / "report_fast.log"))
        power_mw = parse_typical(report("typical", WORK / "report_typical.log"))
        estimate = estimate_mw()
    except (FlowError, OSError) as error:
        raise SystemExit(f"flow.py: {error}")
    finally:
        if "SIGNOFF_DIR" in os.environ:
            for log in [ROOT / "build" / "flow.log", ROUTE_REPORT, *WORK.glob("report_*.log")]:
                if log.is_file():
                    shutil.copy(log, os.environ["SIGNOFF_DIR"])
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"cpu_seconds = {max(cpu, 0.0):.1f}")

    print(f"power: routed at typical and 800 MHz, inputs at {ACTIVITY:g} transitions a cycle and duty {DUTY:g}, "
          "the reset held high; the estimate is the loop bench's method at the same activity", file=sys.stderr)
    print(f"setup_slack_ns = {setup_ns:.4f}")
    print(f"hold_slack_ns = {hold_ns:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"logic_power_mw = {estimate:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
