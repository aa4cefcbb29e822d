from dataclasses import dataclass

import numpy as np

from .waves import MeasureError


def crossings(time, signal, level=0.0, edge="rise", hysteresis=0.0):
    """Times at which signal crosses level, by linear interpolation between samples.

    With hysteresis h an edge counts only once the signal has moved from beyond
    level - h to beyond level + h (the other way for a falling edge), and its time
    is the last crossing of level on that way.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    if hysteresis < 0:
        raise MeasureError("hysteresis must not be negative")

    offset = signal - level
    if edge == "fall":
        offset = -offset
    above = offset >= 0
    index = np.flatnonzero(~above[:-1] & above[1:])
    before, after = offset[index], offset[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * (-before) / (after - before)
    if hysteresis == 0:
        return times

    state = np.where(offset >= hysteresis, 1, np.where(offset <= -hysteresis, -1, 0))
    last_known = np.maximum.accumulate(np.where(state != 0, np.arange(len(state)), 0))
    state = state[last_known]
    armed = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1)) + 1
    chosen = np.searchsorted(index + 1, armed, side="right") - 1
    return times[chosen]


def differential_crossings(time, positive, negative, edge="rise", hysteresis=0.0):
    return crossings(time, np.asarray(positive) - np.asarray(negative), 0.0, edge, hysteresis)


def edge_delays(start_edges, stop_edges):
    """For each start edge, the time to the first stop edge after it.

    Start edges with no stop edge after them (the end of the run) are dropped.
    """
    start_edges = np.asarray(start_edges, dtype=float)
    stop_edges = np.asarray(stop_edges, dtype=float)
    following = np.searchsorted(stop_edges, start_edges, side="right")
    valid = following < len(stop_edges)
    return np.flatnonzero(valid), stop_edges[following[valid]] - start_edges[valid]


def check_period(edges, fref, tolerance=0.01, name="tap0"):
    """Mean period of edges, checked against 1 / fref."""
    edges = np.asarray(edges, dtype=float)
    if fref <= 0:
        raise MeasureError(f"reference frequency must be positive, not {fref}")
    if len(edges) < 3:
        raise MeasureError(f"{name}: {len(edges)} rising edges, too few for a period")
    period = 1.0 / fref
    mean = (edges[-1] - edges[0]) / (len(edges) - 1)
    if abs(mean / period - 1) > tolerance:
        raise MeasureError(
            f"{name}: mean period {mean * 1e12:.3f} ps is not within {tolerance:.0%} of 1/fref = {period * 1e12:.3f} ps")

    # a glitch or a lost edge would pair the wrong edges of tap0 and tap8
    periods = np.diff(edges)
    stray = np.flatnonzero(np.abs(periods / period - 1) > 0.1)
    if len(stray):
        cycle = int(stray[0])
        raise MeasureError(
            f"{name}: period {periods[cycle] * 1e12:.3f} ps at cycle {cycle} against {period * 1e12:.3f} ps, an extra or missing edge")
    return mean


@dataclass
class PhaseRecord:
    cycle: np.ndarray
    start: np.ndarray
    delay: np.ndarray
    error_deg: np.ndarray
    period: float
    measured_period: float


def end_tap_phase(tap0_edges, tap8_edges, fref, tolerance=0.01):
    """Line delay and end tap phase error, (D / T - 0.5) x 360 degrees, for each rising edge of tap0."""
    measured = check_period(tap0_edges, fref, tolerance)
    period = 1.0 / fref
    tap0_edges = np.asarray(tap0_edges, dtype=float)
    cycle, delay = edge_delays(tap0_edges, tap8_edges)
    if len(delay) == 0:
        raise MeasureError("tap8: no rising edge after any rising edge of tap0")
    error = (delay / period - 0.5) * 360.0
    return PhaseRecord(cycle, tap0_edges[cycle], delay, error, period, float(measured))


def _last(values, window, margin, what):
    values = np.asarray(values, dtype=float)
    if window < 1:
        raise MeasureError(f"window must be at least one cycle, not {window}")
    if len(values) < window + margin:
        raise MeasureError(f"{what}: {len(values)} cycles, at least {window + margin} are needed")
    return values[-window:]


def lock_error_deg(error_deg, window=16, margin=4):
    """Largest magnitude of the phase error over the last window cycles."""
    return float(np.max(np.abs(_last(error_deg, window, margin, "lock error"))))


def static_phase_error_ps(record, window=16, margin=4):
    """Mean of D - T/2 over the last window cycles, signed."""
    tail = _last(record.delay, window, margin, "static phase error")
    return float(np.mean(tail) - record.period / 2) * 1e12


def settle_cycles(error_deg, bound):
    """Index of the first cycle from which every phase error stays within bound."""
    error_deg = np.asarray(error_deg, dtype=float)
    if len(error_deg) == 0:
        raise MeasureError("no phase errors to settle")
    if bound <= 0:
        raise MeasureError(f"settling bound must be positive, not {bound}")
    outside = np.flatnonzero(np.abs(error_deg) > bound)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(error_deg) - 1:
        raise MeasureError(
            f"phase error {error_deg[-1]:.3f} deg is outside {bound} deg at the last cycle, never settles")
    return int(outside[-1] + 1)


def stage_delays(edge_lists, window=16):
    """Mean delay from each edge list to the next over the last window edges.

    Every list holds rising edges, for example the clock input and tap0 to tap8.
    """
    if len(edge_lists) < 2:
        raise MeasureError("stage delays need at least two edge lists")
    delays = []
    for stage, (start, stop) in enumerate(zip(edge_lists[:-1], edge_lists[1:])):
        _, delay = edge_delays(start, stop)
        delays.append(float(np.mean(_last(delay, window, 0, f"stage {stage}"))))
    return delays


def duty_cycle_pct(time, signal, level, cycles=16, hysteresis=0.0):
    """Mean high time over mean period of the last complete cycles, in percent."""
    rises = crossings(time, signal, level, "rise", hysteresis)
    falls = crossings(time, signal, level, "fall", hysteresis)
    if len(rises) < cycles + 1:
        raise MeasureError(f"duty cycle: {max(len(rises) - 1, 0)} complete cycles, {cycles} are needed")
    starts, ends = rises[-cycles - 1:-1], rises[-cycles:]
    following = np.searchsorted(falls, starts, side="right")
    if np.any(following >= len(falls)) or np.any(falls[np.minimum(following, len(falls) - 1)] >= ends):
        raise MeasureError("duty cycle: a cycle has no falling edge between its rising edges")
    high = falls[following] - starts
    return float(np.mean(high) / np.mean(ends - starts) * 100.0)
