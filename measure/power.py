import numpy as np

from .waves import MeasureError


def average_power_mw(time, voltage, current, start, stop):
    """Mean power drawn from a supply between start and stop, in mW.

    current is the branch current of the supply's voltage source as ngspice gives
    it, positive into the source's + terminal, so a supply that delivers power has
    v x i < 0. The trapezoidal mean is taken over the samples in the window, with
    both ends interpolated.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time.shape == voltage.shape == current.shape) or time.ndim != 1 or len(time) < 2:
        raise MeasureError("power: time, voltage and current must be equal vectors of two samples or more")
    if not stop > start:
        raise MeasureError(f"power: window end {stop} is not after its start {start}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"power: window {start:.4g} to {stop:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    mean = np.trapezoid(drawn, grid) / (stop - start)

    # a supply that absorbs power on average is a wrong vector or sign, never a low figure
    if mean <= 0:
        raise MeasureError(f"power: the supply absorbs {-mean * 1e3:.4g} mW on average, check the current's vector and sign")
    return float(mean * 1e3)
