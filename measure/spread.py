"""Spread of a static offset from each device's sensitivity, by device group, and from named seeds."""

import math
import re

from .waves import MeasureError


def lock_shift(nominal, varied, pump_slope, period):
    """Shift of the lock error from the nominal to a varied run, both held at one control.

    Each run gives its line error (s) and the pump's rate (V/s); the lock lies where the rate is zero, and the
    pump's slope (V a cycle per s of error) carries the rate to error: shift = de - d(rate) T / slope."""
    if not pump_slope or not math.isfinite(pump_slope):
        raise MeasureError(f"no lock shift from a pump slope of {pump_slope}")
    for run in (nominal, varied):
        for key in ("error_s", "rate_v_per_s"):
            if key not in run or not math.isfinite(run[key]):
                raise MeasureError(f"a held run has no {key}")
    return (varied["error_s"] - nominal["error_s"]) - (varied["rate_v_per_s"] - nominal["rate_v_per_s"]) * period \
        / pump_slope


def group_of(device, groups):
    """Name of the first group whose pattern matches the whole device name; a device of no group fails."""
    for name, pattern in groups:
        if re.fullmatch(pattern, device):
            return name
    raise MeasureError(f"device {device} is in no group")


def rss(values):
    values = list(values)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"values not finite: {values}")
    return math.sqrt(sum(value * value for value in values))


def spread(sensitivities, groups, expected=None):
    """Standard deviation of the offset, the root sum of squares of each device's shift for one sigma of its own
    threshold, in total and by group, largest group first.

    sensitivities: {device: shift for one sigma}; groups: [(group, pattern)] in order of precedence; expected: the
    device names that must all be present, and no others."""
    if not sensitivities:
        raise MeasureError("no device sensitivities")
    if expected is not None:
        missing = sorted(set(expected) - set(sensitivities))
        extra = sorted(set(sensitivities) - set(expected))
        if missing or extra:
            raise MeasureError(f"devices missing {missing[:5]}, unexpected {extra[:5]}")
    by_group = {}
    for device, value in sensitivities.items():
        by_group.setdefault(group_of(device, groups), []).append(value)
    shares = {name: rss(values) for name, values in by_group.items()}
    ordered = dict(sorted(shares.items(), key=lambda item: (-item[1], item[0])))
    return {"sigma": rss(sensitivities.values()), "groups": ordered}


def seed_sigma(values):
    """Sample standard deviation and mean of seed offsets; fewer than three seeds, or one not finite, fails."""
    values = list(values)
    if len(values) < 3:
        raise MeasureError(f"{len(values)} seeds, at least three are needed")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"seed offsets not finite: {values}")
    mean = sum(values) / len(values)
    return {"mean": mean, "sigma": math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))}


def budget(nominal, loop_term, sigmas):
    """|nominal| + |loop term| + 3 times the root sum of squares of the independent sigmas."""
    if not sigmas:
        raise MeasureError("no sigmas in the budget")
    if any(value < 0 for value in sigmas.values()):
        raise MeasureError(f"a sigma below zero: {sigmas}")
    return abs(nominal) + abs(loop_term) + 3 * rss(sigmas.values())
