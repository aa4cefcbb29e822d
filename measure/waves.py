import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


NOT_NUMERIC = re.compile(r"[^0-9eE+\-.\s]")


class MeasureError(Exception):
    pass


@dataclass
class Waves:
    time: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        if name not in self.vectors:
            raise MeasureError(f"no vector {name} in the waves (have {', '.join(self.vectors)})")
        return self.vectors[name]


def read_waves(path, names, single_scale=False):
    """Read an ngspice wrdata file written without a header line.

    With single_scale (ngspice's wr_singlescale) a row is t v1 v2 ..., otherwise
    ngspice repeats the time before every vector: t v1 t v2 ...
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"vector names repeat: {' '.join(names)}")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error

    # python's float() takes nan, inf and 1_0, which ngspice never writes
    stray = NOT_NUMERIC.search(text)
    if stray:
        number = text.count("\n", 0, stray.start()) + 1
        line = text.splitlines()[number - 1].strip()
        raise MeasureError(f"{path}:{number}: non-numeric text in '{line[:60]}'")

    width = 1 + len(names) if single_scale else 2 * len(names)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where {len(names)} vectors need {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}:{number}: malformed number '{bad}'") from None
    if not rows:
        raise MeasureError(f"{path}: empty file, no data rows")
    if len(rows) < 2:
        raise MeasureError(f"{path}: one data row, at least two are needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0]) + 1
        raise MeasureError(f"{path}: value out of range at data row {row}")
    time = data[:, 0]
    if single_scale:
        columns = data[:, 1:]
    else:
        for index in range(1, len(names)):
            scale = data[:, 2 * index]
            if not np.array_equal(scale, time):
                row = int(np.flatnonzero(scale != time)[0])
                raise MeasureError(f"{path}: time of {names[index]} differs from the first time column at data row {row + 1}")
        columns = data[:, 1::2]

    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 2
        raise MeasureError(f"{path}: time not increasing at data row {row}")

    return Waves(time, {name: columns[:, index].copy() for index, name in enumerate(names)})


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
