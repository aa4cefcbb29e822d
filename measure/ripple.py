import math
from dataclasses import dataclass

import numpy as np

from .timing import check_period, differential_crossings
from .waves import MeasureError


@dataclass
class RippleJitter:
    pp: float
    periods: int
    edges: int
    start: float
    stop: float
    errors: np.ndarray


def ripple_window(start, end, ripple_hz, least_periods=2):
    """Whole ripple periods from start that fit before end, as (stop, periods)."""
    if not ripple_hz > 0:
        raise MeasureError(f"ripple frequency must be positive, not {ripple_hz}")
    if not end > start:
        raise MeasureError(f"the window ends at {end * 1e9:.3f} ns, not after its start at {start * 1e9:.3f} ns")
    periods = math.floor((end - start) * ripple_hz + 1e-9)
    if periods < least_periods:
        raise MeasureError(f"{(end - start) * ripple_hz:.2f} ripple periods after {start * 1e9:.3f} ns, "
                           f"at least {least_periods} are needed")
    return start + periods / ripple_hz, periods


def interval_errors(reference_edges, output_edges, period):
    """Time from the reference edge before each output edge, folded into one period around the circular mean.

    The fold keeps an output that sits near a whole period from the reference in one piece.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    if len(output_edges) == 0:
        raise MeasureError("no output edges")
    before = np.searchsorted(reference_edges, output_edges, side="right") - 1
    if np.any(before < 0):
        raise MeasureError(f"output edge at {output_edges[before < 0][0] * 1e9:.3f} ns has no reference edge before it")
    delay = output_edges - reference_edges[before]
    angle = 2 * np.pi * delay / period
    centre = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) * period / (2 * np.pi)
    return centre + np.mod(delay - centre + period / 2, period) - period / 2


def ripple_jitter(time, output_p, output_n, reference_p, reference_n, fref, start, ripple_hz, least_periods=2,
                  hysteresis=0.02):
    """Peak-to-peak time-interval error of the output's rising differential crossing against the reference's,
    over the whole ripple periods that follow start."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    stop, periods = ripple_window(start, time[-1], ripple_hz, least_periods)
    reference = differential_crossings(time, reference_p, reference_n, "rise", hysteresis)
    output = differential_crossings(time, output_p, output_n, "rise", hysteresis)
    output = output[(output >= start) & (output < stop)]

    # one output edge a reference cycle, else the pairing is wrong
    check_period(output, fref, name="output")
    errors = interval_errors(reference, output, 1 / fref)
    return RippleJitter(float(np.max(errors) - np.min(errors)), periods, len(output), start, stop, errors)


def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of the signal's component at frequency over [start, stop], which should hold whole periods of it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    if not frequency > 0 or not stop > start:
        raise MeasureError("the frequency must be positive and the window not empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the waves")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal holds a value that is not a number")
    inside = (time > start) & (time < stop)
    knots = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(knots, time, signal)
    phasor = values * np.exp(-2j * np.pi * frequency * knots)
    integral = np.sum((phasor[1:] + phasor[:-1]) / 2 * np.diff(knots))
    return float(2 * abs(integral) / (stop - start))
