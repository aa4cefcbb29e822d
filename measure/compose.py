"""The composed selector: each code's delay from measured tree paths and interpolator states, the line's crossing
split, and the settling of a held state."""

import math

import numpy as np

from .linearity import CODES, UNITS
from .timing import differential_crossings
from .waves import MeasureError

PHASES = 16
ORIENTATIONS = ("odd", "even")


def odd_phase(select):
    return 2 * (select % 4) + 1 + 8 * (select // 4)


def even_phase(select):
    return 2 * (select % 4) + 8 * (select // 4)


def folded(value, period):
    """value moved by whole periods into [-period / 2, period / 2)."""
    return value - period * math.floor(value / period + 0.5)


def compose(odd_paths, even_paths, states, period):
    """Delay of every code, in seconds, from the trees' paths and the interpolator's states.

    odd_paths and even_paths map each tree select (0 to 7) to the arrival of its output edge. states maps
    (units on the odd input, leading tree) to the interpolator's delay from its leading input's edge to the output
    edge and the spacing of its two inputs when it was measured; the leading tree is "odd" or "even". A code's
    leading phase p holds the code / 8 and the lagging phase p + 1 its remainder in eighths: the interpolator's
    delay is its state's at no weight on the lagging input, plus the share of the spacing that the state moved the
    output by, times this code's own spacing."""
    for name, paths in (("odd", odd_paths), ("even", even_paths)):
        missing = [select for select in range(8) if select not in paths]
        if missing:
            raise MeasureError(f"no {name} tree path for selects {missing}")
    missing = [(units, lead) for lead in ORIENTATIONS for units in range(UNITS + 1) if (units, lead) not in states]
    if missing:
        raise MeasureError(f"no interpolator state for {missing[:4]}{' ...' if len(missing) > 4 else ''}")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} is not a positive number")
    arrival = {}
    for select in range(8):
        arrival[odd_phase(select)] = odd_paths[select]
        arrival[even_phase(select)] = even_paths[select]
    # the units that put no weight on the lagging input: none on the odd input when the even tree leads
    base = {"even": 0, "odd": UNITS}
    share = {}
    for (units, lead), (delay, spacing) in states.items():
        if not (math.isfinite(delay) and math.isfinite(spacing)):
            raise MeasureError(f"interpolator state {units}, {lead} is not finite")
        if not spacing > 0:
            raise MeasureError(f"interpolator state {units}, {lead} was measured at spacing {spacing!r}")
        share[(units, lead)] = (delay - states[(base[lead], lead)][0]) / spacing
    delays = {}
    for code in range(CODES):
        phase, step = divmod(code, UNITS)
        lead = "even" if phase % 2 == 0 else "odd"
        units = step if lead == "even" else UNITS - step
        spacing = folded(arrival[(phase + 1) % PHASES] - arrival[phase], period)
        if not spacing > 0:
            raise MeasureError(f"phase {(phase + 1) % PHASES} does not lag phase {phase}: spacing {spacing:.3e} s")
        delays[code] = arrival[phase] + states[(base[lead], lead)][0] + share[(units, lead)] * spacing
    return delays


def tap_split(time, waves, period, first="tap0", last="tap8"):
    """The line's error at the end tap for rising and falling edges, and their difference (the crossing split).

    Each edge of first is followed to the next edge of the same sense at last, less half a period, and each sense
    is averaged over the edges found; split is the rising error less the falling one."""
    time = np.asarray(time, dtype=float)
    found = {}
    for sense in ("rise", "fall"):
        try:
            starts = differential_crossings(time, waves[f"{first}p"], waves[f"{first}n"], sense)
            ends = differential_crossings(time, waves[f"{last}p"], waves[f"{last}n"], sense)
        except KeyError as error:
            raise MeasureError(f"no {error} in the taps") from None
        errors = [float(ends[ends > start][0] - start - period / 2) for start in starts if np.any(ends > start)]
        if not errors:
            raise MeasureError(f"no {sense} edge of {first} followed by one of {last}")
        if any(abs(error) > period / 8 for error in errors):
            raise MeasureError(f"a {sense} edge of {last} is more than 45 degrees from lock")
        found[sense] = float(np.mean(errors))
    return {"rise_s": found["rise"], "fall_s": found["fall"], "split_s": found["rise"] - found["fall"],
            "error_s": (found["rise"] + found["fall"]) / 2}


def settling(first_edges, second_edges, bound):
    """Largest difference between the first and second output edge of each held state, against its bound.

    Both map a state to its edge time less that cycle's reference; a state with no second edge, or a difference
    beyond bound, fails."""
    missing = [state for state in first_edges if state not in second_edges]
    if missing or not first_edges:
        raise MeasureError(f"no second edge for states {missing[:4]}" if missing else "no held states")
    differences = {state: second_edges[state] - first_edges[state] for state in first_edges}
    state = max(differences, key=lambda key: abs(differences[key]))
    if abs(differences[state]) > bound:
        raise MeasureError(f"state {state} moved {differences[state] * 1e12:+.3f} ps from its first edge to its "
                           f"second, beyond {bound * 1e12:.3f} ps")
    return {"worst_s": float(differences[state]), "state": state}


def die_error(rises):
    """The seed whose end tap's rising edge lies furthest from lock, and that signed error.

    rises maps each seed to its rising-edge error; none, or one not finite, fails; of equal magnitudes the first
    seed is taken."""
    if not rises:
        raise MeasureError("no seeds for the die's error")
    bad = [seed for seed, value in rises.items() if value is None or not np.isfinite(value)]
    if bad:
        raise MeasureError(f"no finite rising-edge error for seeds {bad}")
    seed = max(rises, key=lambda key: abs(rises[key]))
    return seed, float(rises[seed])
