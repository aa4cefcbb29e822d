"""Open loop: the pump's output rate with the line held at one control, and the loop gain that a few such controls
give."""

import numpy as np

from .timing import differential_crossings
from .waves import MeasureError


def open_point(time, waves, period, skip, cycles):
    """Line delay error and the rate of vd = vcp - vcn over whole reference cycles, from skip to cycles.

    The error is the mean over those cycles of each rising edge of tap0 to the next of tap8, less half a period;
    the rate is the change of vd across the whole cycles over their time, so the pump's ripple within a cycle
    cancels."""
    try:
        waves = {name: np.asarray(waves[name], dtype=float) for name in ("tap0p", "tap0n", "tap8p", "tap8n", "vcp", "vcn")}
    except KeyError as error:
        raise MeasureError(f"no {error} in the open-loop run") from None
    time = np.asarray(time, dtype=float)
    if skip < 0 or cycles - skip < 1:
        raise MeasureError(f"no whole cycles from {skip} to {cycles}")
    start, stop = skip * period, cycles * period
    if len(time) < 2 or time[-1] < stop * (1 - 1e-9) or time[0] > start:
        raise MeasureError(f"the run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                           f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns asked for")
    rises = differential_crossings(time, waves["tap0p"], waves["tap0n"], "rise")
    ends = differential_crossings(time, waves["tap8p"], waves["tap8n"], "rise")
    errors = []
    for edge in rises[(rises >= start) & (rises < stop - period / 2)]:
        later = ends[ends > edge]
        if len(later):
            errors.append(float(later[0] - edge - period / 2))
    if not errors or len(errors) < cycles - skip - 1:
        raise MeasureError(f"{len(errors)} line delays in {cycles - skip} cycles")
    if any(abs(error) > period / 8 for error in errors):
        raise MeasureError("the held line is more than 45 degrees from lock")
    vd = waves["vcp"] - waves["vcn"]
    moved = float(np.interp(stop, time, vd) - np.interp(start, time, vd))
    return {"error_s": float(np.mean(errors)), "rate_v_per_s": moved / (stop - start),
            "spread_s": float(max(errors) - min(errors))}


def open_gain(points, period):
    """The line's and the pump's slopes near lock, and their product as the loop gain per reference cycle.

    points: each held control vd (V) with its line error (s) and rate (V/s). The line's slope is the error per
    volt of control, the pump's the change of vd per cycle per second of error, and the loop gain g the fall of
    the change per cycle per volt of control, so that a loop of these blocks alone keeps 1 - g of an error each
    cycle. The slopes come from straight fits, so a shared offset of every rate, such as the pump's own settling
    from its initial state, drops out."""
    if len(points) < 2:
        raise MeasureError("two or more held controls are needed")
    if period <= 0:
        raise MeasureError(f"no loop gain at period {period}")
    vd = np.array([point["vd"] for point in points], dtype=float)
    error = np.array([point["error_s"] for point in points], dtype=float)
    change = np.array([point["rate_v_per_s"] * period for point in points], dtype=float)
    if np.ptp(vd) <= 0 or np.ptp(error) <= 0:
        raise MeasureError("the held controls give one control or one line error")
    line = np.polyfit(vd, error, 1)[0]
    pump = np.polyfit(error, change, 1)[0]
    gain = -np.polyfit(vd, change, 1)[0]
    if not gain > 0:
        raise MeasureError(f"the pump moves vd with its error, loop gain {gain:+.4f} per cycle")
    return {"line_s_per_v": float(line), "pump_v_per_s": float(pump), "loop_gain": float(gain)}
