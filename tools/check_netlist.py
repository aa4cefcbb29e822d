#!/usr/bin/env python3
"""Parses the assembled netlist with ngspice and solves the strobe's operating point at tt, inputs static."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import corner

PORTS = ("clk_p clk_n strobe_p strobe_n clk_div early late bt1 bt2 bt3 bt4 bt5 trim0 trim1 trim2 trim3 force_slow "
         "force_fast osel0 osel1 osel2 esel0 esel1 esel2 w0 w1 w2 w3 w4 w5 w6 w7 vcp vcn vdd vss").split()
HIGH = {"clk_p", "bt1", "trim3", "w0", "w1", "w2", "w3"}


def main():
    netlist = Path(sys.argv[1]).resolve()
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "header.spice").write_text(corner.header("tt"))
        corner.spiceinit(folder)
        lines = ["* netlist check", ".include header.spice", f".include {netlist}", "vsup vdd 0 {vdd}"]
        for port in PORTS[:-4]:
            if port in ("strobe_p", "strobe_n", "clk_div", "early", "late"):
                lines.append(f"r_{port} {port} 0 1meg")
            elif port == "clk_n":
                lines.append("v_clk_n clk_n 0 {vdd-0.3}")
            else:
                lines.append(f"v_{port} {port} 0 {{{'vdd' if port in HIGH else '0'}}}")
        lines += ["xdut " + " ".join(PORTS[:-2]) + " vdd 0 strobe", ".op", ".end"]
        (Path(folder) / "check.sp").write_text("\n".join(lines) + "\n")
        run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                             env={**__import__("os").environ, "SPICE_USERINIT_DIR": folder})
    log = run.stdout + run.stderr
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error|unknown subckt|too (few|many) parameters|could not find|singular matrix|no convergence", line)]
    if run.returncode or bad or "vsup#branch" not in log:
        print(log[-3000:], file=sys.stderr)
        sys.exit(f"check_netlist: ngspice did not solve the strobe's operating point: {bad[:3]}")
    supply = float(re.search(r"vsup#branch\s+(\S+)", log)[1])
    print(f"netlist parsed, operating point solved, static supply current {-supply * 1e6:.1f} uA")


if __name__ == "__main__":
    main()
