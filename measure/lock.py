import numpy as np

from .timing import crossings
from .waves import MeasureError


def _levels(time, signal, level):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and signal must be equal vectors of two samples or more")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal holds a value that is not a number")
    return time, signal


def lock_flag(time, signal, level, period, held_cycles=16):
    """Lock flag at the end of a run, as (flag, rise).

    flag is 1 when the signal ends above level and has stayed there for at least held_cycles periods,
    else 0. rise is the time of its last rising crossing, or None when it ends low.
    """
    time, signal = _levels(time, signal, level)
    if not period > 0 or held_cycles < 1:
        raise MeasureError("period must be positive and held_cycles at least 1")
    if signal[-1] <= level:
        return 0, None
    rises = crossings(time, signal, level, "rise")
    if len(rises) == 0:
        raise MeasureError("the lock flag is high from the start of the run, before any release")
    rise = float(rises[-1])
    return (1 if time[-1] - rise >= held_cycles * period else 0), rise


def release_time(time, force_slow, force_fast, level):
    """Time at which the pump is released: the first point from which both force lines stay below level."""
    time, force_slow = _levels(time, force_slow, level)
    _, force_fast = _levels(time, force_fast, level)
    if force_slow.shape != force_fast.shape:
        raise MeasureError("force lines differ in length")
    high = (force_slow > level) | (force_fast > level)
    if not high[0]:
        raise MeasureError("the pump is not held at the start of the run")
    if high[-1]:
        raise MeasureError("the pump is still forced or held at the end of the run")
    last = int(np.flatnonzero(high)[-1])
    fractions = [(line[last] - level) / (line[last] - line[last + 1])
                 for line in (force_slow, force_fast) if line[last] > level]
    return float(time[last] + max(fractions) * (time[last + 1] - time[last]))


def divide_ratio(time, clk_div, level, period, start=0.0):
    """Mean spacing of the rising edges of clk_div after start, in reference periods, and the largest departure
    of any one spacing from that mean, also in periods."""
    time, clk_div = _levels(time, clk_div, level)
    if not period > 0:
        raise MeasureError("period must be positive")
    rises = np.asarray(crossings(time, clk_div, level, "rise"), dtype=float)
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise MeasureError(f"divide ratio: {len(rises)} rising edges of the divided clock, at least 3 are needed")
    spacing = np.diff(rises) / period
    mean = float(np.mean(spacing))
    return mean, float(np.max(np.abs(spacing - mean)))
