#!/usr/bin/env python3
"""Builds the datasheet from a whole sign-off run's tables, the architecture document and the committed plots."""

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# what each bench's figures come from
RUNS = {
    "bands": "band bench, schematic",
    "model": "real-number model fitted to schematic block benches",
    "loop": "transistor loop run with the logic in co-simulation, schematic",
    "detector": "detector bench, schematic with mismatch seeds",
    "budget": "estimate from .noise and charge-kick sensitivities, schematic",
    "logic": "logic bench around the real-number model, Verilator",
    "reset": "reset test, Icarus",
    "flow": "OpenROAD flow, routed logic",
    "selector": "selector bench, schematic with mismatch seeds",
}

PLOTS = [
    ("tuning.png", "Tuning curves of the line in every band at tt",
     "the line bench at tt_0p70v_25c, `benches/block/line.py --plot` (schematic)"),
    ("lock_tt_3.2G.png", "Lock transient at tt and 3.2 GHz with the worst detector seed",
     "`make loop CORNER=tt FREF=3.2G` (schematic with the logic in co-simulation)"),
    ("phase_noise.png", "Added phase noise by source at ss and 3.2 GHz",
     "`make budget CORNER=ss DOC_PLOT=1`, an estimate from .noise and charge-kick sensitivities (schematic)"),
    ("dnl_inl_tt.png", "DNL and INL over the 128 codes and the wrap, seeds one to three at tt",
     "the composed selector bench, `signoff sim signoff/strobe.toml selector --corner tt_0p70v_25c` on commit "
     "bceb615 (schematic)"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class DatasheetError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error}") from None


def specification_rows(paths):
    """[[spec]] rows of the limits file and the project's configuration, by the text that the table shows."""
    rows = {}
    for path in paths:
        try:
            entries = tomllib.loads(read_text(path, "the configuration")).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        for entry in entries:
            key = entry.get("about") or entry["name"]
            if key in rows:
                raise DatasheetError(f"two rows are shown as '{key}'")
            rows[key] = entry
    if not rows:
        raise DatasheetError("the configuration holds no [[spec]] row")
    return rows


def split_row(line):
    cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
    return cells


def read_table(path):
    lines = [line for line in read_text(path, "the sign-off table").splitlines() if line.strip()]
    if len(lines) < 3 or split_row(lines[0]) != HEADER or not re.fullmatch(r"(\|---)+\|", lines[1].strip()):
        raise DatasheetError(f"{path}: no sign-off table header")
    table = []
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(HEADER):
            raise DatasheetError(f"{path}: unparsed line '{line}'")
        entry = dict(zip(HEADER, cells))
        for key in ("Worst", "Least", "Greatest"):
            if entry[key] and not re.fullmatch(NUMBER, entry[key]):
                raise DatasheetError(f"{path}: {key.lower()} '{entry[key]}' is no number in '{line}'")
        table.append(entry)
    return table


def read_values(path):
    text = read_text(path, "the sign-off values")
    reader = csv.reader(text.splitlines())
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: no values header")
    netlists = {}
    for record in reader:
        if len(record) != 5:
            raise DatasheetError(f"{path}: unparsed line {record}")
        try:
            float(record[2])
        except ValueError:
            raise DatasheetError(f"{path}: value '{record[2]}' of {record[0]} is no number") from None
        netlists.setdefault(record[0], set()).add(record[4])
    return netlists


def margin(entry, worst):
    """Distance of the worst figure inside its limits, negative outside; None for a row without limits."""
    sides = [worst - entry["min"] if "min" in entry else None, entry["max"] - worst if "max" in entry else None]
    sides = [side for side in sides if side is not None]
    return min(sides) if sides else None


def run_of(entry):
    bench = entry["figure"].split(".")[0]
    if bench not in RUNS:
        raise DatasheetError(f"no run is described for the bench {bench} of row {entry['name']}")
    return bench, RUNS[bench]


def rows_table(table, rows, netlists):
    seen = set()
    lines = ["| Row | Description | Limit | Worst | At | Margin | Status | Run |", "|---|---|---|---|---|---|---|---|"]
    for shown in table:
        entry = rows.get(shown["Row"])
        if entry is None:
            raise DatasheetError(f"the sign-off table holds a row that no configuration has: '{shown['Row']}'")
        seen.add(shown["Row"])
        bench, run = run_of(entry)
        if shown["Worst"]:
            worst = float(shown["Worst"])
            distance = margin(entry, worst)
            figure = f"{worst:.4g} {shown['Unit']}".strip()
            room = "" if distance is None else f"{distance:+.3g} {shown['Unit']}".strip()
        else:
            figure, room = "not measured", ""
        if shown["Worst"] and entry["name"] not in netlists:
            raise DatasheetError(f"the sign-off values hold no figure of row {entry['name']}")
        lines.append("| " + " | ".join([entry["name"], escaped(shown["Row"]), shown["Limit"], figure,
                                        shown["Where"], room, shown["Status"], f"{bench}: {run}"]) + " |")
    missing = sorted(rows[key]["name"] for key in set(rows) - seen)
    if missing:
        raise DatasheetError(f"rows missing from the sign-off table: {', '.join(missing)}")
    return "\n".join(lines)


def escaped(text):
    return text.replace("|", r"\|")


def pending_rows(path):
    rows = []
    for line in read_text(path, "the pending list").splitlines():
        if not line.strip():
            continue
        found = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not found:
            raise DatasheetError(f"{path}: pending row without a reason: '{line}'")
        rows.append(found.groups())
    return rows


def unmet_section(table, rows, pending):
    lines = []
    missed = [shown for shown in table if not shown["Status"].startswith(("met", "measured"))]
    if missed:
        lines += ["Rows not met in this run:", "", "| Row | Worst | Limit | Status |", "|---|---|---|---|"]
        lines += [f"| {rows[shown['Row']]['name']} | "
                  + (f"{shown['Worst']} {shown['Unit']}".strip() if shown["Worst"] else "not measured")
                  + f" | {shown['Limit']} | {shown['Status']} |" for shown in missed]
    else:
        lines.append("Every row is met in this run.")
    lines += ["", "Open items of the pending list, each with its reason:", ""]
    if pending:
        lines += ["| Item | Reason |", "|---|---|"] + [f"| {key} | {escaped(reason)} |" for key, reason in pending]
    else:
        lines.append("The pending list is empty.")
    return "\n".join(lines)


def section(path, heading):
    text = read_text(path, "the document")
    found = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not found or not found.group(1).strip():
        raise DatasheetError(f"{path}: no section '{heading}'")
    return found.group(1).strip()


def check_inputs(report, root):
    """The run's inputs must be the sources here, so that the datasheet describes this design."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("the sign-off report lists no inputs")
    changed = [name for name, digest in inputs.items()
               if not (root / name).is_file() or hashlib.sha256((root / name).read_bytes()).hexdigest() != digest]
    if changed:
        raise DatasheetError(f"the sign-off run is of other sources ({', '.join(sorted(changed)[:5])}); run it again")


def commit_of(root):
    run = subprocess.run(["git", "-C", str(root), "describe", "--always", "--dirty"], capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 and run.stdout.strip() else "an unversioned tree"


def build(run_folder, root=ROOT, template=None, architecture=None, plots=None, commit=None):
    run_folder = Path(run_folder)
    try:
        report = json.loads(read_text(run_folder / "report.json", "the sign-off report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"the sign-off report is no JSON: {error}") from None
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"the sign-off report is of no whole run (verdict {report.get('verdict')})")
    check_inputs(report, root)

    rows = specification_rows([root / "signoff" / "strobe.limits.toml", root / "signoff" / "strobe.toml"])
    table = read_table(run_folder / "spec" / "table.md")
    netlists = read_values(run_folder / "spec" / "values.csv")
    pending = pending_rows(root / "signoff" / "pending")
    architecture = architecture or root / "doc" / "architecture.md"
    plots = plots or root / "doc" / "plots"

    figures = []
    for name, caption, source in PLOTS:
        if not (plots / name).is_file():
            raise DatasheetError(f"the plot {plots / name} is missing")
        figures += [f"![{caption}](../plots/{name})", "", f"{caption}. From {source}.", ""]

    text = read_text(template or root / "tools" / "datasheet.template.md", "the template")
    commit = commit or commit_of(root)
    parts = {
        "@generated@": f"Generated by `make datasheet` (tools/datasheet.py) from the sign-off run of {commit}; "
                       "edit the template or the sources, never this file.",
        "@run@": f"The figures come from one whole sign-off run (`signoff run signoff/strobe.toml`) of {commit}, whose "
                 f"verdict was SIGNOFF {report['verdict']}. Margin is the distance of the worst figure inside its "
                 "limit, negative outside it. Stretch rows gate nothing.",
        "@rows@": rows_table(table, rows, netlists),
        "@unmet@": unmet_section(table, rows, pending),
        "@plots@": "\n".join(figures).rstrip(),
    }
    for key, value in parts.items():
        if text.count(key) != 1:
            raise DatasheetError(f"the template holds {key} {text.count(key)} times")
        text = text.replace(key, value)

    def document_section(found):
        if found.group(1) != "architecture":
            raise DatasheetError(f"unknown document {found.group(1)} in the template")
        return section(architecture, found.group(2))

    text = re.sub(r"@section (\w+) ([^@]+)@", document_section, text)
    left = re.search(r"@[a-z]+(?: [^@\n]*)?@", text)
    if left:
        raise DatasheetError(f"the template's placeholder {left.group(0)} was left unfilled")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "strobe"), help="the sign-off run's folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet" / "datasheet.md"))
    args = parser.parse_args()
    try:
        text = build(args.run)
    except DatasheetError as error:
        raise SystemExit(f"datasheet.py: {error}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
