#!/usr/bin/env python3
"""Runs the reset test of strobe_ctrl in Icarus and prints the unknown output bits."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILE_LIST = ROOT / "rtl" / "strobe_ctrl.f"
TESTBENCH = ROOT / "tests" / "reset" / "reset_tb.sv"

UNKNOWN = re.compile(r"^unknown_bits = (\d+)$")
CHECKS = re.compile(r"^checks = (\d+)$")
FINDING = re.compile(r"^unknown \S+\[\d+\] .+$")
END = "reset test end"


class ResetTestError(Exception):
    pass


def sources():
    files = [ROOT / line.strip() for line in FILE_LIST.read_text().splitlines() if line.strip()]
    missing = [str(path) for path in files + [TESTBENCH] if not path.is_file()]
    if missing:
        raise ResetTestError(f"missing source {', '.join(missing)}")
    return files + [TESTBENCH]


def parse(output):
    """Returns the number of unknown bits and the lines that name them."""
    unknown = None
    checks = None
    findings = []
    ended = False
    for line in output.splitlines():
        line = line.strip()
        if match := UNKNOWN.match(line):
            unknown = int(match.group(1))
        elif match := CHECKS.match(line):
            checks = int(match.group(1))
        elif FINDING.match(line):
            findings.append(line)
        elif line == END:
            ended = True
    if not ended:
        raise ResetTestError("the testbench did not reach its end")
    if unknown is None or checks is None:
        raise ResetTestError("no unknown_bits or checks line in the testbench output")
    if checks == 0:
        raise ResetTestError("the testbench made no check")
    if unknown != len(findings):
        raise ResetTestError(f"unknown_bits = {unknown} but {len(findings)} bits are named")
    return unknown, findings


def run(folder):
    image = folder / "reset_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb"] + [str(path) for path in sources()]
    compiled = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog exited with {compiled.returncode}: {compiled.stderr.strip()}")
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp exited with {simulated.returncode}: {simulated.stderr.strip()}")
    return parse(simulated.stdout)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown, findings = run(folder.resolve())
    except (ResetTestError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for line in findings:
        print(line)
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_seconds = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
