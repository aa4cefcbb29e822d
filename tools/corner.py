#!/usr/bin/env python3
"""Writes the model header of one corner, as signoff gives it to a bench, for runs outside signoff."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "strobe.limits.toml"
ALIASES = {"tt": "tt_0p70v_25c", "ss": "ss_0p665v_125c", "ff": "ff_0p735v_m40c"}


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def corner(name):
    table = corners()
    name = ALIASES.get(name, name)
    if name not in table:
        raise SystemExit(f"corner.py: no corner {name}; the corners are {', '.join(table)}")
    return table[name]


def header(name, overrides=(), temp=None, vdd=None):
    entry = corner(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = dict(entry.get("params", {}))
    for item in overrides:
        key, _, value = item.partition("=")
        params[key] = float(value)
    temp = entry["temp"] if temp is None else temp
    vdd = entry["vdd"] if vdd is None else vdd
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run_folder(out, name, leaves, overrides=(), netlist=None):
    """A bench's folder, header and cells: signoff's under signoff, else written into out for the named corner."""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        if "SPICE_USERINIT_DIR" not in os.environ:
            spiceinit(folder)
            os.environ["SPICE_USERINIT_DIR"] = str(folder)
        return folder, Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name, overrides))
    spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    cells = folder / "cells.spice"
    cells.write_text(Path(netlist).read_text() if netlist else
                     "\n".join((ROOT / "analog" / f"{leaf}.sp").read_text() for leaf in leaves) + "\n")
    return folder, folder / "header.spice", cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--set", action="append", default=[], help="parameter override, name=value")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's, in C")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's, in V")
    parser.add_argument("--spiceinit", help="also write .spiceinit into this folder")
    args = parser.parse_args()
    sys.stdout.write(header(args.corner, args.set, args.temp, args.vdd))
    if args.spiceinit:
        spiceinit(args.spiceinit)


if __name__ == "__main__":
    main()
