"""The loop's lag in the model's discrete form, its roots, and the fits that find it.

The line takes the control through a lag of L reference cycles, m = floor(L) whole cycles and a share f = L - m of
the next:

    u[n] = (1 - f) vd[n - m] + f vd[n - m - 1]

and the loop vd[n + 1] = vd[n] - g u[n] has the characteristic polynomial

    z^(m + 2) - z^(m + 1) + g (1 - f) z + g f

whose root of largest modulus is the loop's retention a cycle. Every error sequence of the loop follows the same
recurrence, so e[n + 1] - e[n] = -g ((1 - f) e[n - m] + f e[n - m - 1]) + c, where c carries a static error.
"""

import math

import numpy as np

from .waves import MeasureError

LONGEST_LAG = 3.0
GRID_STEP = 0.01
FINE_STEP = 0.0005
# a fit whose residual keeps more than this share of the signal does not follow the law
WORST_RESIDUAL = 0.35
FEWEST_EQUATIONS = 6
TIE = 1e-20


def weights(lag):
    """Weights of vd[n], vd[n - 1], ... in the control that the line sees."""
    if not 0 <= lag <= LONGEST_LAG or not math.isfinite(lag):
        raise MeasureError(f"lag {lag} cycles lies outside 0 to {LONGEST_LAG:g}")
    whole = int(math.floor(lag))
    share = lag - whole
    found = np.zeros(whole + 2)
    found[whole] = 1 - share
    found[whole + 1] = share
    return found


def polynomial(gain, lag):
    """Characteristic polynomial of the lagged loop, highest power first."""
    taps = weights(lag)
    coefficients = np.zeros(len(taps) + 1)
    coefficients[0], coefficients[1] = 1.0, -1.0
    # z^(m+2) - z^(m+1) + g sum_k w_k z^(m+1-k)
    for index, weight in enumerate(taps):
        coefficients[1 + index] += gain * weight
    return coefficients


def dominant(gain, lag):
    """The root of largest modulus; of a complex pair, the one with positive imaginary part."""
    roots = np.roots(polynomial(gain, lag))
    largest = max(abs(root) for root in roots)
    near = [root for root in roots if abs(root) >= largest * (1 - 1e-9)]
    return max(near, key=lambda root: root.imag)


def is_complex(root, tolerance=1e-7):
    return abs(root.imag) > tolerance


def retention(gain, lag):
    """Modulus of the dominant root and whether it is one of a complex pair."""
    root = dominant(gain, lag)
    return float(abs(root)), is_complex(root)


def ringing_gain(lag, highest=2.0, steps=400):
    """The least gain at which the dominant root turns complex, or infinity where it stays real up to highest.

    At short lags the roots turn real again at higher gains, so the first complex gain is found on a grid before it
    is bisected."""
    grid = [highest * (index + 1) / steps for index in range(steps)]
    first = next((index for index, gain in enumerate(grid) if is_complex(dominant(gain, lag))), None)
    if first is None:
        return math.inf
    low, high = (grid[first - 1] if first else 0.0), grid[first]
    for _ in range(60):
        middle = (low + high) / 2
        if is_complex(dominant(middle, lag)):
            high = middle
        else:
            low = middle
    return high


def fref_over_bw(retained):
    if not 0 < retained < 1:
        raise MeasureError(f"retention {retained} is not a decay")
    return 2 * math.pi / -math.log(retained)


def _filtered(source, lag):
    """sum_k w_k source[n - k] from the first n that has a whole history at the longest lag, so that every lag is
    fitted over the same cycles, and that n."""
    taps = weights(lag)
    first = int(LONGEST_LAG) + 1
    rows = np.array([np.dot(taps, source[n - np.arange(len(taps))]) for n in range(first, len(source))])
    return rows, first


def _best(equations, lags):
    """The fit of least residual; of fits that tie within rounding, the shortest lag, since a sequence of one mode
    fits many lags exactly."""
    fits = []
    for lag in lags:
        try:
            fits.append(equations(lag))
        except MeasureError:
            continue
    if not fits:
        return None
    least = min(fitted["sse"] for fitted in fits)
    energy = max(float(np.dot(fitted["signal"], fitted["signal"])) for fitted in fits)
    return next(fitted for fitted in fits if fitted["sse"] <= least + TIE * energy)


def _search(equations):
    coarse = _best(equations, np.arange(0.0, LONGEST_LAG + GRID_STEP / 2, GRID_STEP))
    if coarse is None:
        raise MeasureError("no lag gives enough equations to fit")
    centre = coarse["lag"]
    fine = np.clip(np.arange(centre - GRID_STEP, centre + GRID_STEP + FINE_STEP / 2, FINE_STEP), 0.0, LONGEST_LAG)
    return _best(equations, np.unique(fine)) or coarse


def _checked(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a sequence of numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: the values must be one finite sequence")
    return array


def _quality(found, signal, what):
    scale = math.sqrt(float(np.mean(np.square(signal - np.mean(signal))))) if len(signal) else 0.0
    if not scale > 0:
        raise MeasureError(f"{what}: the sequence does not move")
    share = math.sqrt(found["sse"] / found["equations"]) / scale
    if share > WORST_RESIDUAL:
        raise MeasureError(f"{what}: the lagged law leaves {share:.0%} of the signal, so the sequence does not "
                           "follow it")
    return share


def fit_law(errors):
    """Gain, lag, static term and dominant root of the lagged law fitted to an error sequence of the closed loop.

    The sequence must start consistent, with the line and its control at rest together before its first sample,
    and hold only the loop's linear decay."""
    error = _checked(errors, "retention")

    def equations(lag):
        history, first = _filtered(error, lag)
        change = np.diff(error)[first:]
        history = history[:len(change)]
        if len(change) < FEWEST_EQUATIONS:
            raise MeasureError(f"retention: {len(change)} equations, {FEWEST_EQUATIONS} are needed")
        matrix = np.column_stack([-history, np.ones_like(history)])
        solution, *_ = np.linalg.lstsq(matrix, change, rcond=None)
        residual = change - matrix @ solution
        return {"lag": float(lag), "gain": float(solution[0]), "static": float(solution[1]),
                "sse": float(np.dot(residual, residual)), "equations": len(change), "signal": change}

    # every lag up to the longest must be fitted, or a short sequence would choose among the short lags alone
    needed = FEWEST_EQUATIONS + int(LONGEST_LAG) + 2
    if len(error) < needed:
        raise MeasureError(f"retention: {len(error)} cycles, at least {needed} are needed")
    found = _search(equations)
    share = _quality(found, found["signal"], "retention")
    if not found["gain"] > 0:
        raise MeasureError(f"retention: the fitted gain {found['gain']:+.4f} is not a decay")
    root = dominant(found["gain"], found["lag"])
    if not abs(root) < 1:
        raise MeasureError(f"retention: the fitted law grows ({abs(root):.4f} a cycle)")
    if not is_complex(root) and root.real <= 0:
        raise MeasureError(f"retention: the fitted law changes sign every cycle (root {root.real:+.4f})")
    return {"gain": found["gain"], "lag": found["lag"], "static": found["static"], "retention": float(abs(root)),
            "complex": is_complex(root), "residual_share": share, "equations": found["equations"]}


def fit_step(increments, control):
    """Held gain and lag from the open loop: the change of the pump's mean vd from each reference cycle to the next,
    less that of the unstepped run, against the held control of the line in each cycle (its time mean over the
    cycle), less the unstepped one. Within the model's form the change is -g sum_k w_k control[n - k]."""
    change = _checked(increments, "step increments")
    held = _checked(control, "step control")
    if len(change) != len(held):
        raise MeasureError(f"step: {len(change)} increments against {len(held)} controls")
    if not np.any(held):
        raise MeasureError("step: the held control never moves")
    needed = FEWEST_EQUATIONS + int(LONGEST_LAG) + 1
    if len(change) < needed:
        raise MeasureError(f"step: {len(change)} cycles, at least {needed} are needed")

    def equations(lag):
        history, first = _filtered(held, lag)
        target = change[first:]
        if len(target) < FEWEST_EQUATIONS:
            raise MeasureError(f"step: {len(target)} equations, {FEWEST_EQUATIONS} are needed")
        if not np.any(history):
            raise MeasureError("step: no moved control inside the fitted cycles")
        matrix = -history[:, None]
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = target - matrix @ solution
        return {"lag": float(lag), "gain": float(solution[0]), "sse": float(np.dot(residual, residual)),
                "equations": len(target), "signal": target}

    found = _search(equations)
    share = _quality(found, found["signal"], "step")
    if not found["gain"] > 0:
        raise MeasureError(f"step: the pump moves vd with the control, gain {found['gain']:+.4f}")
    return {"gain": found["gain"], "lag": found["lag"], "residual_share": share, "equations": found["equations"]}


def near_lock(errors, start, floor, final_cycles=16):
    """The part of a settling that the law is fitted to: from the first cycle within start of the final value (the
    mean of the last final_cycles) to the last cycle still floor or more from it, behind the cycles before it that
    the fit takes as history."""
    error = _checked(errors, "near lock")
    if not 0 < floor < start:
        raise MeasureError(f"near lock: the floor {floor} must lie between 0 and the start {start}")
    if len(error) < final_cycles + 2:
        raise MeasureError(f"near lock: {len(error)} cycles, at least {final_cycles + 2} are needed")
    deviation = np.abs(error - np.mean(error[-final_cycles:]))
    inside = np.flatnonzero(deviation <= start)
    above = np.flatnonzero(deviation >= floor)
    if not len(inside) or not len(above) or above[-1] <= inside[0]:
        raise MeasureError(f"near lock: the settling never passes from {start:g} to {floor:g} of its final value")
    return error[max(0, inside[0] - int(LONGEST_LAG) - 1):above[-1] + 1]
