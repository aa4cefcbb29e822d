"""Open loop: the pump's output rate with the line held at one control, and the loop gain that a few such controls
give; and the open-loop step record, the change of the pump's mean vd from cycle to cycle against the line's held
control when that control steps, from which measure.lag.fit_step finds the held gain and the lag."""

import numpy as np

from .lag import fit_step
from .timing import differential_crossings
from .waves import MeasureError

STEP_PROBES = ("hp", "hn", "vcp", "vcn")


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


def _covered(time, period, first, last, what):
    """time as an array, checked to run from first T to last T or beyond and to increase."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError(f"{what}: fewer than two time points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not increase")
    if period <= 0 or first < 0 or last <= first:
        raise MeasureError(f"{what}: no whole cycles from {first} to {last} at period {period}")
    start, stop = first * period, last * period
    if time[0] > start * (1 + 1e-9) + 1e-18 or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{what}: the run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                           f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns asked for")
    return time


def _wave(time, wave, what):
    wave = np.asarray(wave, dtype=float)
    if wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise MeasureError(f"{what}: {wave.shape} finite values against {time.shape} time points")
    return wave


def cycle_means(time, wave, period, first, last):
    """The time mean of the piecewise linear wave over each reference cycle n, from first to last - 1."""
    time = _covered(time, period, first, last, "cycle means")
    wave = _wave(time, wave, "cycle means")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)])
    bounds = np.clip(np.arange(first, last + 1) * period, time[0], time[-1])
    index = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, len(time) - 2)
    inside = bounds - time[index]
    # the area up to each boundary: the whole steps before it and the trapezoid from the last point to it
    level = np.interp(bounds, time, wave)
    upto = area[index] + inside * (wave[index] + level) / 2
    return np.diff(upto) / period


def _step_run(run, what):
    time, waves = run
    missing = [name for name in STEP_PROBES if not _has(waves, name)]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the {what} run")
    return time, {name: waves[name] for name in STEP_PROBES}


def _has(waves, name):
    try:
        waves[name]
    except (KeyError, MeasureError):
        return False
    return True


def step_record(stepped, unstepped, period, skip, cycles):
    """The open-loop step record over the reference cycles n from skip to cycles - 2.

    stepped and unstepped: each a pair of time and waves with hp, hn (the line's held control) and vcp, vcn (the
    pump's outputs), from two runs alike but for the steps of the control. increments[n] is the change of the time
    mean of vd = vcp - vcn from cycle n to cycle n + 1 in the stepped run less that in the unstepped one, so that
    the pump's own drift drops out; control[n] is the time mean of hp - hn over cycle n, stepped less unstepped.

    The model holds its control over a cycle, so its control is a cycle mean, and in the closed loop the line's
    control is the pump's output. The means also leave out the pump's ripple, which a moved tap edge shifts within
    the cycle without changing its area, where a sample at the cycle's start would take it in."""
    found = {}
    for what, run in (("stepped", stepped), ("unstepped", unstepped)):
        time, waves = _step_run(run, what)
        time = _covered(time, period, skip, cycles, f"{what} run")
        vd = cycle_means(time, _wave(time, waves["vcp"], what) - _wave(time, waves["vcn"], what), period, skip,
                         cycles)
        held = cycle_means(time, _wave(time, waves["hp"], what) - _wave(time, waves["hn"], what), period, skip,
                           cycles)[:-1]
        found[what] = (np.diff(vd), held)
    # the unstepped run holds its control, so a pair given the wrong way round shows at once
    moved = float(np.ptp(found["stepped"][1]))
    if not moved > 0:
        raise MeasureError("the stepped run's control never moves")
    if np.ptp(found["unstepped"][1]) > 0.01 * moved:
        raise MeasureError(f"the unstepped run's control moves by {np.ptp(found['unstepped'][1]) * 1e3:.3f} mV "
                           f"against the stepped run's {moved * 1e3:.3f} mV: are the runs swapped?")
    increments = found["stepped"][0] - found["unstepped"][0]
    control = found["stepped"][1] - found["unstepped"][1]
    return {"cycle": list(range(skip, cycles - 1)), "increments": [float(value) for value in increments],
            "control": [float(value) for value in control]}


def step_gain(stepped, unstepped, period, skip, cycles):
    """Held gain, lag (cycles and seconds) and residual share fitted to the step record, with the record."""
    record = step_record(stepped, unstepped, period, skip, cycles)
    fitted = fit_step(record["increments"], record["control"])
    return {**fitted, "lag_s": fitted["lag"] * period, "record": record}
