import math
import re

import numpy as np

from .waves import MeasureError


def read_raw_last(path):
    """Names and values of the last point of an ngspice binary raw file of one real analysis."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise MeasureError(f"{path}: not a binary raw file")
    text = head.decode(errors="replace")
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.M)
    listing = re.search(r"^Variables:\n(.*)\Z", text, re.M | re.S)
    if not (variables and points and listing) or "complex" in text.lower().split("flags:")[-1].split("\n")[0]:
        raise MeasureError(f"{path}: unparsed raw header")
    count, length = int(variables[1]), int(points[1])
    names = []
    for line in listing[1].strip().splitlines():
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit():
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1])
    if len(names) != count or count == 0 or length == 0:
        raise MeasureError(f"{path}: {len(names)} variables of {count}, {length} points")
    if len(body) < count * length * 8:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {count * length * 8} expected")
    values = np.frombuffer(body[:count * length * 8], dtype="<f8").reshape(length, count)
    return names, values[-1].copy()


def snapshot_lines(names, row):
    """.ic lines of every node voltage; the operating point then solves the devices' internal nodes."""
    lines = []
    for name, value in zip(names, row):
        if not name.startswith("v(") or "#" in name:
            continue
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        lines.append(f".ic {name}={value:.9g}")
    if not lines:
        raise MeasureError("no node voltages in the snapshot")
    return lines


def settled_shifts(nominal, runs, skip=1, low=0.3, high=0.98, step=0.0005):
    """Settled shift of each run from the nominal run, both started from one state.

    The nominal's own errors are taken off each run's, cycle by cycle, and what is left is fitted as
    d_k = d_final + a r^k with one retention r shared by every run, found on a grid, and each run's d_final and a by
    least squares. A best r on the edge of the grid fails, as does a run of fewer than four cycles after skip."""
    if not runs:
        raise MeasureError("no runs to fit")
    series = []
    for errors in runs:
        count = min(len(errors), len(nominal))
        series.append([errors[k] - nominal[k] for k in range(skip, count)])
    if any(len(values) < 4 for values in series):
        raise MeasureError("every run needs at least four cycles after skip to fit")
    best = None
    for index in range(int(round((high - low) / step)) + 1):
        r = low + index * step
        total, fits = 0.0, []
        for values in series:
            basis = np.array([r ** k for k in range(len(values))])
            design = np.column_stack([np.ones_like(basis), basis])
            solution, *_ = np.linalg.lstsq(design, np.array(values), rcond=None)
            total += float(np.sum((design @ solution - np.array(values)) ** 2))
            fits.append(solution)
        if best is None or total < best[0]:
            best = (total, r, fits)
    total, r, fits = best
    if r <= low + step / 2 or r >= high - step / 2:
        raise MeasureError(f"the shared retention ends on the edge of its range (r = {r:.4f})")
    count = sum(len(values) for values in series)
    return {"retention": r, "shifts": [float(fit[0]) for fit in fits], "residual": math.sqrt(total / count)}


def largest(values):
    """Index of the value of largest magnitude; the first of equal ones."""
    if not values:
        raise MeasureError("no values to take the largest of")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"values not finite: {values}")
    return max(range(len(values)), key=lambda index: (abs(values[index]), -index))
