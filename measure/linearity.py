"""DNL and INL of the strobe's codes, from its edge times against the reference clock."""

import math

import numpy as np

from .waves import MeasureError

CODES = 128
UNITS = 8


def decode(odd_select, even_select, units):
    """Code at the output for the tree selects and the number of units on the odd input.

    A tree select carries (tap / 2) in bits [1:0] and the inversion in bit 2, so the odd tree holds phase
    2 (select mod 4) + 1 + 8 (select / 4) and the even tree 2 (select mod 4) + 8 (select / 4). The two
    trees must hold adjacent phases. The held state between the two logic cycles of a step across k = 0
    (every unit on one tree) decodes as the code that the step reaches.
    """
    for value, name, top in ((odd_select, "odd select", 7), (even_select, "even select", 7), (units, "units", UNITS)):
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise MeasureError(f"{name} {value!r} is not an integer from 0 to {top}")
    odd = 2 * (odd_select % 4) + 1 + 8 * (odd_select // 4)
    even = 2 * (even_select % 4) + 8 * (even_select // 4)
    if (even + 1) % 16 == odd:
        return (8 * even + units) % CODES
    if (odd + 1) % 16 == even:
        return (8 * odd + UNITS - units) % CODES
    raise MeasureError(f"the trees hold phases {odd} and {even}, which are not adjacent")


def held_codes(time, bits, level, edges, settle):
    """Code at each edge, from the retimed selects and weights, or None where a bit moved within settle before it.

    bits maps osel0..osel2, esel0..esel2 and w0..w7 to their waveforms on the time axis.
    """
    time = np.asarray(time, dtype=float)
    names = [f"osel{n}" for n in range(3)] + [f"esel{n}" for n in range(3)] + [f"w{n}" for n in range(UNITS)]
    missing = [name for name in names if name not in bits]
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing)}")
    if settle < 0 or not math.isfinite(settle):
        raise MeasureError(f"settle time {settle} is not a non-negative number")
    edges = np.asarray(edges, dtype=float)
    if len(edges) and (edges[0] < time[0] or edges[-1] > time[-1]):
        raise MeasureError("an edge lies outside the waveforms")

    states, changes = {}, []
    for name in names:
        signal = np.asarray(bits[name], dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"{name} has {signal.shape} samples against {time.shape} of time")
        if not np.all(np.isfinite(signal)):
            raise MeasureError(f"{name} is not finite everywhere")
        high = signal >= level
        # sampled at the edge, from the last sample at or before it
        index = np.searchsorted(time, edges, side="right") - 1
        states[name] = high[np.clip(index, 0, len(time) - 1)]
        moved = np.flatnonzero(high[1:] != high[:-1]) + 1
        changes.append(time[moved])
    changes = np.sort(np.concatenate(changes)) if changes else np.array([])

    codes = []
    for position, edge in enumerate(edges):
        last = np.searchsorted(changes, edge, side="right") - 1
        if last >= 0 and edge - changes[last] < settle:
            codes.append(None)
            continue
        odd = sum(int(states[f"osel{n}"][position]) << n for n in range(3))
        even = sum(int(states[f"esel{n}"][position]) << n for n in range(3))
        weights = [int(states[f"w{n}"][position]) for n in range(UNITS)]
        count = sum(weights)
        if weights != [1] * count + [0] * (UNITS - count):
            raise MeasureError(f"weights {weights} at {edge * 1e9:.4f} ns are not a thermometer code")
        codes.append(decode(odd, even, count))
    return codes


def code_delays(edges, codes, reference, period):
    """Delay of each code from the reference edge before it, over the edges of the code's last hold.

    Edges whose code is None are skipped. A delay is kept modulo the period within half a period of the
    hold's first edge, so a code whose edges straddle the reference edge is not split. Returns a dict of
    code to (delay, number of edges).
    """
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if len(edges) != len(codes):
        raise MeasureError(f"{len(edges)} edges against {len(codes)} codes")
    if len(reference) < 2 or np.any(np.diff(reference) <= 0):
        raise MeasureError("fewer than two reference edges, or reference edges out of order")
    if len(edges) and edges[0] < reference[0]:
        edges, codes = edges[edges >= reference[0]], [code for edge, code in zip(edges, codes) if edge >= reference[0]]

    holds = []
    for edge, code in zip(edges, codes):
        if code is None:
            continue
        if holds and holds[-1][0] == code:
            holds[-1][1].append(edge)
        else:
            holds.append((code, [edge]))
    result = {}
    for code, times in holds:
        phases = []
        for edge in times:
            before = reference[np.searchsorted(reference, edge, side="right") - 1]
            phase = (edge - before) % period
            if phases:
                phase += period * round((phases[0] - phase) / period)
            phases.append(phase)
        result[code] = (float(np.mean(phases)), len(phases))
    return result


def sweep_order(first, last):
    """Codes from first up to last, modulo 128."""
    for code in (first, last):
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise MeasureError(f"code {code!r} is not from 0 to {CODES - 1}")
    return [(first + step) % CODES for step in range((last - first) % CODES + 1)]


def linearity(delays, period, order, wrap=False):
    """DNL of each step and INL of each code, in LSB of period / 128.

    delays maps a code to its delay in seconds; order lists the codes of the sweep, each one up from the
    last modulo 128. DNL of a step is its delay change less one LSB. INL of a code is its delay less code
    x LSB, with the mean over the codes removed. With wrap the sweep is the whole turn and the step from
    code 127 to code 0 counts as well. Returns a dict with lists of (code, dnl) for the step that ends at
    the code, (code, inl), and the signed worst of each.
    """
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} is not a positive number")
    if len(order) < 2:
        raise MeasureError("fewer than two codes")
    if len(set(order)) != len(order):
        raise MeasureError("a code repeats in the order")
    for earlier, later in zip(order, order[1:]):
        if later != (earlier + 1) % CODES:
            raise MeasureError(f"code {later} does not follow {earlier}")
    if wrap and len(order) != CODES:
        raise MeasureError(f"the wrap needs all {CODES} codes, the order has {len(order)}")
    missing = [code for code in order if code not in delays]
    if missing:
        raise MeasureError(f"no delay for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    values = [delays[code] for code in order]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError("a delay is not a finite number")

    lsb = period / CODES
    # delay less the ideal, folded into the half period around the first code's
    errors = []
    for code, value in zip(order, values):
        error = value - code * lsb
        if errors:
            error += period * round((errors[0] - error) / period)
        errors.append(error)
    steps = list(zip(order[1:], np.diff(errors)))
    if wrap:
        step = errors[0] - errors[-1]
        steps.append((order[0], step - period * round(step / period)))
    dnl = [(code, float(step / lsb)) for code, step in steps]
    mean = float(np.mean(errors))
    inl = [(code, float((error - mean) / lsb)) for code, error in zip(order, errors)]
    return {"dnl": dnl, "inl": inl, "dnl_worst": worst([value for _, value in dnl]),
            "inl_worst": worst([value for _, value in inl]), "lsb": lsb}


def worst(values):
    """The value of largest magnitude, with its sign; on equal magnitudes the first one."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError("a value is not a finite number")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def extremes(values):
    """Most positive and most negative value."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values), min(values)
