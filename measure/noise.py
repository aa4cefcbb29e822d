import math

import numpy as np

from .timing import crossings
from .waves import MeasureError


def edge_shifts(edges, quiet, period, tolerance=20e-15):
    """Shift of every edge from the periodic edge train fitted through the quiet edges.

    quiet holds the indices of the edges that no kick reached. A straight line through them (time against
    index) takes up slow drift; the fit must leave every quiet edge within tolerance and its slope within 0.1%
    of the period, else the run had not settled and the shifts mean nothing.
    """
    edges = np.asarray(edges, dtype=float)
    quiet = np.asarray(quiet, dtype=int)
    if len(quiet) < 3:
        raise MeasureError(f"{len(quiet)} quiet edges, three or more are needed")
    if quiet.min() < 0 or quiet.max() >= len(edges):
        raise MeasureError("a quiet edge index lies outside the edges")
    slope, offset = np.polyfit(quiet.astype(float), edges[quiet], 1)
    if abs(slope - period) > 1e-3 * period:
        raise MeasureError(f"the quiet edges repeat every {slope * 1e12:.3f} ps, not every {period * 1e12:.3f} ps")
    residual = np.max(np.abs(edges[quiet] - (offset + slope * quiet)))
    if residual > tolerance:
        raise MeasureError(f"the quiet edges stray {residual * 1e15:.1f} fs from a periodic train")
    return edges - (offset + slope * np.arange(len(edges)))


def next_edges(kicks, edges, period, slack=0.1):
    """Index of the first edge after each kick, which must come within one period and slack of one.

    A kick just after an edge finds the next one a period later plus the shift that the kick itself gave it."""
    kicks = np.asarray(kicks, dtype=float)
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, kicks, side="right")
    if np.any(index >= len(edges)):
        raise MeasureError("a kick has no edge after it")
    late = edges[index] - kicks
    if np.any(late > period * (1 + slack)):
        raise MeasureError("an edge is missing after a kick")
    return index


def feeding_edges(upstream, edges):
    """For each edge, the index of the last upstream edge before it, the one that launched it."""
    upstream = np.asarray(upstream, dtype=float)
    index = np.searchsorted(upstream, np.asarray(edges, dtype=float), side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an edge comes before every upstream edge")
    return index


def sensitivity(kicks, charge, edges, shifts, period, upstream_edges=None, upstream_shifts=None):
    """Phase before the next edge, and the edge's own shift per coulomb, for each kick.

    The node's edge also carries the shift of the upstream edge that launched it; that part belongs to the
    upstream block and is taken off, so every block keeps only its own sensitivity.
    """
    if charge == 0:
        raise MeasureError("a kick of no charge")
    index = next_edges(kicks, edges, period)
    own = np.asarray(shifts, dtype=float)[index]
    if upstream_edges is not None:
        source = feeding_edges(upstream_edges, np.asarray(edges)[index])
        own = own - np.asarray(upstream_shifts, dtype=float)[source]
    # a kick just after an edge sees the next one a period later plus its own shift; its phase is the period
    phase = np.minimum(np.asarray(edges, dtype=float)[index] - np.asarray(kicks, dtype=float), period)
    return phase, own / charge


def phase_weights(phases, period):
    """Width of the share of the cycle that each phase stands for, on a circle of one period."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2:
        raise MeasureError("two or more phases are needed")
    if np.any(phases <= 0) or np.any(phases > period):
        raise MeasureError("a phase lies outside one period")
    order = np.argsort(phases)
    ordered = phases[order]
    if np.any(np.diff(ordered) <= 0):
        raise MeasureError("two kicks share a phase")
    before = np.diff(np.concatenate([[ordered[-1] - period], ordered]))
    after = np.diff(np.concatenate([ordered, [ordered[0] + period]]))
    weights = np.empty_like(phases)
    weights[order] = (before + after) / 2
    return weights


def split_density(freqs, density):
    """White floor W (A^2/Hz) and flicker coefficient K (A^2) of a one-sided density S(f) = W + K / f.

    The fit is least squares on the relative error, so the low and high ends weigh alike. Neither part may be
    negative; a part that fits below zero is set to zero and the other refitted.
    """
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.shape != density.shape or len(freqs) < 3:
        raise MeasureError("a density needs three or more points on its own frequencies")
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or np.any(freqs <= 0):
        raise MeasureError("a density or frequency is not a positive number")
    basis = np.stack([1 / density, 1 / (freqs * density)], axis=1)
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(freqs), rcond=None)
    if flicker < 0:
        white, flicker = 1 / np.mean(1 / density), 0.0
    if white < 0:
        white, flicker = 0.0, 1 / np.mean(1 / (freqs * density))
    return float(white), float(flicker)


def band_power(freqs, density, low, high):
    """Integral of a one-sided density over [low, high], each interval taken as a power law (exact for white
    and 1/f parts alone)."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.shape != density.shape or len(freqs) < 2:
        raise MeasureError("a density needs two or more points on its own frequencies")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("frequencies must rise")
    if not low < high or low < freqs[0] * (1 - 1e-9) or high > freqs[-1] * (1 + 1e-9):
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside {freqs[0]:g} to {freqs[-1]:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a density is negative or not a number")
    total = 0.0
    for f1, f2, s1, s2 in zip(freqs[:-1], freqs[1:], density[:-1], density[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        if s1 == 0 or s2 == 0:
            # straight line where a power law cannot pass through zero
            slope = (s2 - s1) / (f2 - f1)
            total += (s1 + slope * (a - f1) + s1 + slope * (b - f1)) / 2 * (b - a)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        level = s1 / f1 ** exponent
        if abs(exponent + 1) < 1e-9:
            total += level * math.log(b / a)
        else:
            total += level * (b ** (exponent + 1) - a ** (exponent + 1)) / (exponent + 1)
    return total


def jitter_density(freqs, phases, isf, white, flicker, period):
    """One-sided density (s^2/Hz) of the edge time from white and flicker noise at the node, over 0 to fref/2.

    Cyclostationary weighting: white noise is uncorrelated from one phase to the next, so each phase adds
    S(phase) ISF(phase)^2 dphase, and the edge variance W ISF^2 / 2 summed over the cycle spreads evenly from
    0 to fref / 2. Flicker noise is the same slow sample at every phase of a cycle, so its amplitude adds
    coherently, |ISF| sqrt(K) dphase, before squaring. The sign of the noise at each phase is not known from
    .noise, so the magnitudes are added, which bounds the flicker part from above.
    """
    phases, isf, white, flicker = (np.asarray(value, dtype=float) for value in (phases, isf, white, flicker))
    if not (phases.shape == isf.shape == white.shape == flicker.shape):
        raise MeasureError("phases, sensitivities and densities differ in length")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("a noise density is negative")
    weights = phase_weights(phases, period)
    variance = float(np.sum(isf ** 2 * white / 2 * weights))
    amplitude = float(np.sum(np.abs(isf) * np.sqrt(flicker) * weights))
    freqs = np.asarray(freqs, dtype=float)
    return {"white": np.full_like(freqs, variance / (0.5 / period)), "flicker": amplitude ** 2 / freqs,
            "variance_white": variance, "flicker_amplitude": amplitude}


def loop_residual(freqs, bandwidth, tap, stages=8):
    """Share of the stage noise that stays in tap's delay with the loop closed, in units of one stage's noise.

    The loop holds the sum of all stages' delays: with a first-order closed-loop response L = 1 / (1 + j f / fbw)
    it takes back the share tap / stages of that sum from tap's delay. With independent stage noise n_i,
    tap's error is sum(n_i, i <= tap) - (tap / stages) L sum(n_i), so
    |.|^2 = (tap ((1 - a)^2 + x^2) + (stages - tap) a^2) / (1 + x^2) with a = tap / stages and x = f / fbw.
    """
    if bandwidth <= 0 or not 0 <= tap <= stages:
        raise MeasureError(f"no loop residual for bandwidth {bandwidth} and tap {tap} of {stages}")
    x2 = (np.asarray(freqs, dtype=float) / bandwidth) ** 2
    share = tap / stages
    return (tap * ((1 - share) ** 2 + x2) + (stages - tap) * share ** 2) / (1 + x2)


def common_residual(freqs, bandwidth, tap):
    """|.|^2 of tap's delay for a change n common to the receiver and every stage, in units of one stage's n.

    The loop sees the stages' share only and takes it back below its bandwidth, the receiver's share stays:
    tap moves by n (1 + tap (1 - L)), so |.|^2 = (1 + (1 + tap)^2 x^2) / (1 + x^2) with x = f / fbw.
    """
    if bandwidth <= 0 or tap < 0:
        raise MeasureError(f"no common residual for bandwidth {bandwidth} and tap {tap}")
    x2 = (np.asarray(freqs, dtype=float) / bandwidth) ** 2
    return (1 + (1 + tap) ** 2 * x2) / (1 + x2)


def phase_noise_dbc(freqs, density, fref):
    """Single-sideband phase noise in dBc/Hz of an edge-time density (s^2/Hz) on a carrier fref."""
    density = np.asarray(density, dtype=float)
    return 10 * np.log10(np.maximum((2 * math.pi * fref) ** 2 * density / 2, 1e-300))


def traced_edges(time, signals, output, level=0.0):
    """Edges of each path node that lead to the output's rising edge.

    signals maps a node to its wave, in path order ending with output. From the output's rising edges each
    upstream node takes the direction (rise or fall) of its crossing that comes last before the downstream one.
    """
    names = list(signals)
    if not names or names[-1] != output:
        raise MeasureError(f"the path must end with {output}")
    found = {output: ("rise", crossings(time, signals[output], level, "rise"))}
    if len(found[output][1]) < 2:
        raise MeasureError(f"{output} has fewer than two rising edges")
    for name, later in zip(reversed(names[:-1]), reversed(names[1:])):
        target = found[later][1][-1]
        best = None
        for edge in ("rise", "fall"):
            edges = crossings(time, signals[name], 0.0, edge)
            before = edges[edges < target]
            if len(before) and (best is None or before[-1] > best[1]):
                best = (edge, before[-1], edges)
        if best is None:
            raise MeasureError(f"{name} has no crossing before {later}")
        found[name] = (best[0], best[2])
    return found
