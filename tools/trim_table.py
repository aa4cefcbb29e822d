#!/usr/bin/env python3
"""Reset values of TRIM_BAND0 to TRIM_BAND5 from the block characterisations, and the bandwidth they give.

Inputs are the JSON files of `line.py characterise`, `pump.py characterise`, `rc.py characterise` and the open-loop
step bench, and the lock window edge, one set for each corner. The law of the loop's held gain is
4 Icp K_DL / C, with Icp = ratio(band, trim) ibias(vd), K_DL = -dD/dvd at the lock point D = T/2 and C the pump's
capacitance. The step bench gives the held gain g and the lag L at a few references, so their steering ratio
g / law and L are taken straight between them by period. Each reference cycle keeps r of the line's delay error,
the dominant root of the lagged loop of measure.lag, and fref / f_bw = 2 pi / (-ln r). The logic sets the trim
from the RC count: count = ceil(t_rc / 4T), m = (count TRIM_BAND + 64) >> 7, trim = m - 8 limited to 0..31.
"""

import argparse
import functools
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import lag as lag_model  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

BANDS = 6
TARGET = 35.0
LIMITS = (20.0, 60.0)
OPERATING_HZ = (1.6e9, 3.2e9)
SCAN_POINTS = 4000
SCAN_HZ = (0.3e9, 12e9)
TRIM_BAND_MAX = 255
TRIM_MAX = 31
RINGING_SHARE = 0.8
CORNERS = ("tt", "ss", "ff")
# a rail delay this close past the end of the tuning range is a saturated line, held flat there
SATURATED = 0.002
FLAT = 1e-6


class TableError(Exception):
    pass


# characterisations

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{what} is not a number: {value!r}")
    return float(value)


def numbers(values, what, count=None):
    if not isinstance(values, list) or (count is not None and len(values) != count):
        raise TableError(f"{what} must be a list of {count or 'some'} numbers: {values!r}")
    return [number(value, what) for value in values]


def whole(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise TableError(f"{what} must be a whole number from {low} to {high}: {value!r}")
    return value


def field(data, key, what):
    if not isinstance(data, dict) or key not in data:
        raise TableError(f"{what} has no {key}")
    return data[key]


class Line:
    """Delay against control for each band, with the rails, and the tail current copy against control."""

    def __init__(self, data):
        vd = numbers(field(data, "vd", "line"), "line vd")
        rails = field(data, "rails", "line")
        self.rail_slow = number(field(rails, "slow", "line rails"), "line slow rail")
        self.rail_fast = number(field(rails, "fast", "line rails"), "line fast rail")
        if len(vd) < 3 or any(later <= earlier for earlier, later in zip(vd, vd[1:])):
            raise TableError(f"line vd must rise over three or more points: {vd}")
        if not self.rail_slow < vd[0] or not vd[-1] < self.rail_fast:
            raise TableError("line rails must lie outside the control levels")
        self.vd = vd
        self.ibias = [value * 1e-6 for value in numbers(field(data, "ibias_ua", "line"), "line ibias_ua", len(vd))]
        bands = field(data, "bands", "line")
        if not isinstance(bands, list) or len(bands) != BANDS:
            raise TableError(f"line must give {BANDS} bands")
        self.delay = []
        for index, entry in enumerate(bands):
            if field(entry, "band", f"line band {index}") != index:
                raise TableError(f"line bands out of order at {index}")
            delays = numbers(field(entry, "delay_ps", f"line band {index}"), f"line band {index} delay_ps", len(vd))
            rail = field(entry, "rail_delay_ps", f"line band {index}")
            slow, fast = number(field(rail, "slow", "rail"), "rail"), number(field(rail, "fast", "rail"), "rail")
            # a line saturated past its tuning range reads the same delay at the rail, within the bench's noise
            if delays[0] * (1 - SATURATED) < slow <= delays[0]:
                slow = delays[0] * (1 + FLAT)
            if delays[-1] <= fast < delays[-1] * (1 + SATURATED):
                fast = delays[-1] * (1 - FLAT)
            points = [(self.rail_slow, slow)] + list(zip(vd, delays)) + [(self.rail_fast, fast)]
            if any(delay <= 0 for _, delay in points):
                raise TableError(f"line band {index}: delays must be positive")
            if any(later >= earlier for (_, earlier), (_, later) in zip(points, points[1:])):
                raise TableError(f"line band {index}: delay does not fall with vd")
            self.delay.append(Curve([x for x, _ in points], [math.log(y * 1e-12) for _, y in points]))

    def delay_at(self, band, vd):
        if not self.rail_slow <= vd <= self.rail_fast:
            raise TableError(f"vd {vd:+.3f} V lies outside the line's rails")
        return math.exp(self.delay[band].value(vd))

    def delay_gain_at(self, band, vd):
        """-dD/dvd (s/V) of the band at vd."""
        return -self.delay[band].slope(vd) * self.delay_at(band, vd)

    def ibias_at(self, vd):
        return interpolate(self.vd, self.ibias, vd)

    def longest(self, band):
        return math.exp(self.delay[band].ys[0])

    def shortest(self, band):
        return math.exp(self.delay[band].ys[-1])

    def lock(self, band, period):
        """Control, delay gain (s/V) and ibias at which the band's delay is half the period, or None."""
        target = math.log(period / 2)
        curve = self.delay[band]
        if not curve.ys[-1] <= target <= curve.ys[0]:
            return None
        low, high = curve.xs[0], curve.xs[-1]
        for _ in range(100):
            middle = (low + high) / 2
            if curve.value(middle) > target:
                low = middle
            else:
                high = middle
        vd = (low + high) / 2
        gain = -curve.slope(vd) * period / 2
        return vd, gain, interpolate(self.vd, self.ibias, vd)


class Curve:
    """Monotone cubic through points (Fritsch and Carlson), so the slope never changes sign between them."""

    def __init__(self, xs, ys):
        if len(xs) != len(ys) or len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
            raise TableError("a curve needs two or more points with rising x")
        self.xs, self.ys = list(xs), list(ys)
        steps = [(b - a) for a, b in zip(xs, xs[1:])]
        secants = [(y1 - y0) / h for y0, y1, h in zip(ys, ys[1:], steps)]
        tangents = [secants[0]] + [(s0 + s1) / 2 if s0 * s1 > 0 else 0.0
                                   for s0, s1 in zip(secants, secants[1:])] + [secants[-1]]
        for index, secant in enumerate(secants):
            if secant == 0:
                tangents[index] = tangents[index + 1] = 0.0
                continue
            alpha, beta = tangents[index] / secant, tangents[index + 1] / secant
            radius = alpha * alpha + beta * beta
            if radius > 9:
                scale = 3 / math.sqrt(radius)
                tangents[index], tangents[index + 1] = scale * alpha * secant, scale * beta * secant
        self.tangents = tangents

    def _segment(self, x):
        if x <= self.xs[0]:
            return 0
        if x >= self.xs[-1]:
            return len(self.xs) - 2
        return next(index for index in range(len(self.xs) - 1) if self.xs[index] <= x <= self.xs[index + 1])

    def value(self, x):
        index = self._segment(x)
        x0, x1 = self.xs[index], self.xs[index + 1]
        h = x1 - x0
        t = (x - x0) / h
        y0, y1, m0, m1 = self.ys[index], self.ys[index + 1], self.tangents[index], self.tangents[index + 1]
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * y0 + (t ** 3 - 2 * t ** 2 + t) * h * m0
                + (-2 * t ** 3 + 3 * t ** 2) * y1 + (t ** 3 - t ** 2) * h * m1)

    def slope(self, x):
        index = self._segment(x)
        x0, x1 = self.xs[index], self.xs[index + 1]
        h = x1 - x0
        t = (x - x0) / h
        y0, y1, m0, m1 = self.ys[index], self.ys[index + 1], self.tangents[index], self.tangents[index + 1]
        return ((6 * t ** 2 - 6 * t) * y0 / h + (3 * t ** 2 - 4 * t + 1) * m0
                + (-6 * t ** 2 + 6 * t) * y1 / h + (3 * t ** 2 - 2 * t) * m1)


def interpolate(xs, ys, x):
    """Straight line through the two points around x, extended past the ends."""
    index = 0 if x <= xs[0] else len(xs) - 2 if x >= xs[-1] else next(
        n for n in range(len(xs) - 1) if xs[n] <= x <= xs[n + 1])
    x0, x1, y0, y1 = xs[index], xs[index + 1], ys[index], ys[index + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class Pump:
    def __init__(self, data):
        self.trims = numbers(field(data, "trims", "pump"), "pump trims")
        if len(self.trims) < 2 or any(b <= a for a, b in zip(self.trims, self.trims[1:])):
            raise TableError(f"pump trims must rise: {self.trims}")
        table = field(data, "icp_over_ibias", "pump")
        if not isinstance(table, list) or len(table) != BANDS:
            raise TableError(f"pump icp_over_ibias must give {BANDS} bands")
        self.ratio = [numbers(row, f"pump band {band} ratios", len(self.trims)) for band, row in enumerate(table)]
        if any(value <= 0 for row in self.ratio for value in row):
            raise TableError("pump ratios must be positive")
        self.capacitance = number(field(data, "c_farad", "pump"), "pump c_farad")
        self.sign = number(field(data, "sign", "pump"), "pump sign")
        if self.capacitance <= 0 or self.sign not in (1.0, -1.0):
            raise TableError("pump c_farad must be positive and sign +1 or -1")

    def icp_over_ibias(self, band, trim):
        return interpolate(self.trims, self.ratio[band], trim)

    def law(self, band, trim, ibias, delay_gain):
        """Held gain a cycle of a fully steering pump, 4 Icp K_DL / C with the pump's sign."""
        return self.sign * 4 * self.icp_over_ibias(band, trim) * ibias * delay_gain / self.capacitance


def held(xs, ys, x):
    """Straight line through the two points around x, held at the end values past the ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    return interpolate(xs, ys, x)


class Step:
    """Steering ratio (held gain over the law) and lag of the open-loop step bench, against the period."""

    def __init__(self, data, line, pump, window):
        points = field(data, "points", "step")
        if not isinstance(points, list) or not points:
            raise TableError("step must give a list of one or more points")
        self.points = []
        for index, point in enumerate(points):
            what = f"step point {index}"
            fref = number(field(point, "fref", what), f"{what} fref")
            band = whole(field(point, "band", what), f"{what} band", 0, BANDS - 1)
            trim = whole(field(point, "trim", what), f"{what} trim", 0, TRIM_MAX)
            vd = number(field(point, "vd", what), f"{what} vd")
            gain = number(field(point, "gain", what), f"{what} gain")
            lag = number(field(point, "lag", what), f"{what} lag")
            if not fref > 0 or not gain > 0:
                raise TableError(f"{what}: fref and the held gain must be positive")
            if not 0 <= lag <= lag_model.LONGEST_LAG:
                raise TableError(f"{what}: lag {lag} cycles lies outside 0 to {lag_model.LONGEST_LAG:g}")
            if not line.rail_slow < vd < line.rail_fast:
                raise TableError(f"{what}: vd {vd:+.4f} V lies outside the line's rails")
            period = 1 / fref
            error = line.delay_at(band, vd) - period / 2
            if abs(error) > window:
                raise TableError(f"{what}: band {band} is not locked at vd {vd:+.4f} V and {fref * 1e-9:.3f} GHz, "
                                 f"its delay lies {error * 1e12:+.2f} ps from T/2, outside the window of "
                                 f"{window * 1e12:.2f} ps")
            delay_gain = line.delay_gain_at(band, vd)
            law = pump.law(band, trim, line.ibias_at(vd), delay_gain)
            if not law > 0:
                raise TableError(f"{what}: the law gives {law:+.4f} a cycle, against the measured gain {gain:.4f}, "
                                 "so the pump's sign disagrees with the step bench")
            self.points.append({"fref_ghz": fref * 1e-9, "period": period, "band": band, "trim": trim, "vd": vd,
                                "k_dl_ps_per_v": delay_gain * 1e12, "gain": gain, "law": law, "ratio": gain / law,
                                "lag": lag})
        self.points.sort(key=lambda point: point["period"])
        periods = [point["period"] for point in self.points]
        if any(later <= earlier * (1 + 1e-9) for earlier, later in zip(periods, periods[1:])):
            raise TableError("step points must lie at different references")
        self.periods = periods
        self.ratios = [point["ratio"] for point in self.points]
        self.lags = [point["lag"] for point in self.points]

    def ratio(self, period):
        return held(self.periods, self.ratios, period)

    def lag(self, period):
        return held(self.periods, self.lags, period)


class Corner:
    def __init__(self, name, line, pump, rc, window_ps, step):
        self.name = name
        self.line = Line(line)
        self.pump = Pump(pump)
        self.t_rc = number(field(rc, "t_rc_ns", "rc"), "rc t_rc_ns") * 1e-9
        self.window = number(window_ps, "window") * 1e-12
        if self.t_rc <= 0 or self.window < 0:
            raise TableError(f"{name}: t_rc and the window must be positive")
        try:
            self.step = Step(step, self.line, self.pump, self.window)
        except TableError as error:
            raise TableError(f"{name}: {error}") from None


# the logic's rules

def rc_count(t_rc, period):
    """Logic cycles (4 T) in the RC time constant, rounded up."""
    return math.ceil(t_rc / (4 * period) - 1e-12)


def wanted_trim(count, scale):
    """m - 8 before the logic limits it."""
    return ((count * scale + 64) >> 7) - 8


def trim_of(count, scale):
    return min(TRIM_MAX, max(0, wanted_trim(count, scale)))


def kept_band(line, period, window):
    """Band that the search keeps at this period, or None: the first band that is late under force_slow, or the
    next slower band if that one is early under force_fast."""
    half = period / 2
    late = [band for band in range(BANDS) if line.longest(band) > half + window]
    if not late:
        return None
    first = late[0]
    if first + 1 < BANDS and line.shortest(first + 1) < half - window:
        return first + 1
    if line.shortest(first) < half - window:
        return first
    return None


def shares(line, window, points=SCAN_POINTS, span=SCAN_HZ):
    """Lowest and highest reference at which each band is kept, from a scan on a log grid."""
    found = {}
    ratio = (span[1] / span[0]) ** (1 / (points - 1))
    for index in range(points):
        fref = span[0] * ratio ** index
        band = kept_band(line, 1 / fref, window)
        if band is None:
            continue
        low, high = found.get(band, (fref, fref))
        found[band] = (min(low, fref), max(high, fref))
    return found


def fref_over_bw(corner, band, fref, scale):
    """fref / f_bw and its working values at one reference, or None where the band cannot lock there."""
    period = 1 / fref
    locked = corner.line.lock(band, period)
    if locked is None:
        return None
    vd, delay_gain, ibias = locked
    count = rc_count(corner.t_rc, period)
    wanted = wanted_trim(count, scale)
    trim = min(TRIM_MAX, max(0, wanted))
    icp = corner.pump.icp_over_ibias(band, trim) * ibias
    ratio = corner.step.ratio(period)
    lag = corner.step.lag(period)
    gain = ratio * corner.pump.law(band, trim, ibias, delay_gain)
    try:
        keep, complex_root = lag_model.retention(gain, lag)
    except (MeasureError, ValueError, ArithmeticError) as error:
        raise TableError(f"{corner.name} band {band} at {fref * 1e-9:.3f} GHz: no retention ({error})") from None
    value = 2 * math.pi / -math.log(keep) if 0 < keep < 1 else math.inf
    return {"fref_over_bw": value, "vd": vd, "k_dl_ps_per_v": delay_gain * 1e12, "ibias_ua": ibias * 1e6,
            "count": count, "wanted_trim": wanted, "trim": trim, "icp_ua": icp * 1e6, "ratio": ratio, "gain": gain,
            "lag": lag, "retention": keep, "complex": bool(complex_root)}


@functools.lru_cache(maxsize=None)
def ringing_gain(lag):
    return lag_model.ringing_gain(lag)


def failures(row):
    """Reasons why a judged row fails the table, none for a row outside the operating range."""
    if not row["judged"]:
        return []
    if "gain" not in row:
        return ["the band does not lock here"]
    found = []
    if row["wanted_trim"] < 0:
        found.append(f"trim clamped at 0 from m - 8 = {row['wanted_trim']}")
    elif row["wanted_trim"] > TRIM_MAX:
        found.append(f"trim clamped at {TRIM_MAX} from m - 8 = {row['wanted_trim']}")
    if not 0 < row["retention"] < 1:
        found.append(f"no decay, the dominant root keeps {row['retention']:.4f} a cycle")
    if row["complex"]:
        found.append(f"complex dominant root, {row['retention']:.4f} a cycle")
    ringing = row["ringing_gain"]
    # every lag above zero rings at some gain, so a ringing gain not found leaves the check undecided
    if not math.isfinite(ringing) and row["lag"] > 0:
        found.append(f"no ringing gain found at a lag of {row['lag']:.3f} cycles")
    elif row["gain"] > RINGING_SHARE * ringing:
        found.append(f"held gain {row['gain']:.4f} above {RINGING_SHARE:g} of the ringing gain {ringing:.4f}")
    return found


def judge(corner, band, fref, scale, inside=True):
    """A report row at one reference, with its ringing gain and its failures when it lies inside the range."""
    found = fref_over_bw(corner, band, fref, scale)
    row = {"fref_ghz": fref * 1e-9, "judged": inside, **(found or {"fref_over_bw": math.nan})}
    if found:
        row["ringing_gain"] = ringing_gain(found["lag"])
    row["failures"] = failures(row)
    return row


def judged(low, high, operating=OPERATING_HZ):
    """The part of a share inside the operating range, or None."""
    low, high = max(low, operating[0]), min(high, operating[1])
    return (low, high) if low <= high else None


def centre(low, high):
    return math.sqrt(low * high)


def choose(corners, band, centres, target=TARGET):
    """TRIM_BAND value that puts the geometric mean of fref / f_bw over the corners' share centres nearest target."""
    best = None
    for scale in range(TRIM_BAND_MAX + 1):
        values = [fref_over_bw(corner, band, fref, scale) for corner, fref in zip(corners, centres)]
        if any(value is None or not math.isfinite(value["fref_over_bw"]) or value["complex"] for value in values):
            continue
        mean = sum(math.log(value["fref_over_bw"]) for value in values) / len(values)
        miss = abs(mean - math.log(target))
        if best is None or miss < best[0] - 1e-12:
            best = (miss, scale, math.exp(mean))
    if best is None:
        raise TableError(f"band {band}: no TRIM_BAND value gives a stable loop with a real dominant root at the "
                         "share centres")
    return best[1], best[2]


def table(corners, centre_on="corners", target=TARGET):
    """TRIM_BAND values and the report rows."""
    reference = next((corner for corner in corners if corner.name.startswith("tt")), corners[0])
    used = corners if centre_on == "corners" else [reference]
    kept = {corner.name: shares(corner.line, corner.window) for corner in corners}
    values, notes = [], []
    for band in range(BANDS):
        chosen = []
        for corner in used:
            share = kept[corner.name].get(band)
            if share is None:
                continue
            inside = judged(*share)
            chosen.append((corner, centre(*(inside or share)), inside is not None))
        operating = [item for item in chosen if item[2]]
        chosen = operating or chosen
        if not chosen:
            raise TableError(f"band {band} is kept at no reference of the centring corners")
        scale, mean = choose([item[0] for item in chosen], band, [item[1] for item in chosen], target)
        values.append(scale)
        notes.append({"band": band, "trim_band": scale, "geometric_mean": mean,
                      "centres_ghz": {item[0].name: item[1] * 1e-9 for item in chosen}})
    rows = []
    for corner in corners:
        for band in range(BANDS):
            share = kept[corner.name].get(band)
            if share is None:
                continue
            inside = judged(*share)
            ends = [(end, fref, inside is not None and inside[0] <= fref <= inside[1])
                    for end, fref in (("low", share[0]), ("high", share[1]))]
            if inside:
                ends += [(f"{end} (range edge)", fref, True)
                         for end, fref in (("low", inside[0]), ("high", inside[1])) if fref not in share]
            rows += [{"corner": corner.name, "band": band, "end": end,
                      **judge(corner, band, fref, values[band], inside_range)} for end, fref, inside_range in ends]
    return values, notes, rows, kept


def worst(rows):
    """Judged rows nearest each limit of the window, on a log scale: the lowest and the highest fref / f_bw."""
    judged_rows = [row for row in rows if row["judged"]]
    if not judged_rows:
        raise TableError("no judged rows")
    if any(not math.isfinite(row["fref_over_bw"]) for row in judged_rows):
        raise TableError("a judged row has no finite fref / f_bw")
    low = min(judged_rows, key=lambda row: row["fref_over_bw"])
    high = max(judged_rows, key=lambda row: row["fref_over_bw"])
    return low, high


def packed(values):
    """The logic package's reset constant, band 5 first."""
    return "{" + ", ".join(f"8'd{value}" for value in reversed(values)) + "}"


def centring(names, centre_on):
    if centre_on == "tt" or len(names) == 1:
        return next((name for name in names if name.startswith("tt")), names[0])
    return "the geometric mean of " + ", ".join(names)


def read(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{what} {path}: {error}") from None


def read_window(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"window {path}: {error}") from None
    try:
        return number(float(text.strip()), f"window {path}")
    except ValueError:
        raise TableError(f"window {path} holds no number of ps: {text.strip()[:40]!r}") from None


def load(folder, names=CORNERS):
    """Corners from the committed inputs folder/CORNER/: line.json, pump.json, rc.json, step.json, window.txt."""
    corners = []
    for name in names:
        place = Path(folder) / name
        if not place.is_dir():
            raise TableError(f"no inputs for {name}: {place} does not exist")
        corners.append(Corner(name, read(place / "line.json", "line"), read(place / "pump.json", "pump"),
                              read(place / "rc.json", "rc"), read_window(place / "window.txt"),
                              read(place / "step.json", "step")))
    return corners


def pairs(items, what):
    found = {}
    for item in items:
        name, _, value = item.partition("=")
        if not name or not value:
            raise TableError(f"{what} must be CORNER=VALUE, not {item!r}")
        found[name] = value
    return found


def given(args):
    """Corners from the command line's files, every corner with all five inputs."""
    lines, pumps, rcs = pairs(args.line, "--line"), pairs(args.pump, "--pump"), pairs(args.rc, "--rc")
    steps, windows = pairs(args.step, "--step"), pairs(args.window, "--window")
    names = list(lines)
    if not names or any(set(names) != set(inputs) for inputs in (pumps, rcs, steps, windows)):
        raise TableError("every corner needs --line, --pump, --rc, --window and --step")
    return [Corner(name, read(lines[name], "line"), read(pumps[name], "pump"), read(rcs[name], "rc"),
                   float(windows[name]), read(steps[name], "step")) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--line", action="append", default=[], help="CORNER=line characterisation JSON")
    parser.add_argument("--pump", action="append", default=[], help="CORNER=pump characterisation JSON")
    parser.add_argument("--rc", action="append", default=[], help="CORNER=rc characterisation JSON")
    parser.add_argument("--window", action="append", default=[], help="CORNER=lock window edge in ps")
    parser.add_argument("--step", action="append", default=[], help="CORNER=open-loop step bench JSON")
    parser.add_argument("--inputs", help="folder of CORNER/ folders with line.json, pump.json, rc.json, step.json "
                                         "and window.txt, in place of the five options")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners read from --inputs")
    parser.add_argument("--centre", choices=["corners", "tt"], default="corners",
                        help="centre each band on the geometric mean of the corners, or on tt alone")
    parser.add_argument("--target", type=float, default=TARGET)
    parser.add_argument("--json", help="write the values, rows and checks here")
    args = parser.parse_args(argv)
    try:
        if args.inputs:
            if args.line or args.pump or args.rc or args.window or args.step:
                raise TableError("--inputs takes the place of --line, --pump, --rc, --window and --step")
            corners = load(args.inputs, [name for name in args.corners.split(",") if name])
        else:
            corners = given(args)
        names = [corner.name for corner in corners]
        values, notes, rows, kept = table(corners, args.centre, args.target)
    except (TableError, ValueError) as error:
        sys.exit(f"trim_table.py: {error}")

    print(f"TRIM_BAND reset values, centred on {centring(names, args.centre)} "
          f"at fref/f_bw = {args.target:g}:")
    print()
    print("| band | TRIM_BAND | share centres GHz | geometric mean of fref/f_bw there |")
    print("|---|---|---|---|")
    for note in notes:
        centres = ", ".join(f"{name} {value:.3f}" for name, value in note["centres_ghz"].items())
        print(f"| {note['band']} | {note['trim_band']} | {centres} | {note['geometric_mean']:.1f} |")
    print()
    print(f"TRIM_BAND_RESET = {packed(values)}")
    print()
    print("Step bench points:")
    print()
    print("| corner | fref GHz | band | trim | vd V | K_DL ps/V | held gain | law | steering ratio | lag cycles |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        for point in corner.step.points:
            print(f"| {corner.name} | {point['fref_ghz']:.3f} | {point['band']} | {point['trim']} | "
                  f"{point['vd']:+.3f} | {point['k_dl_ps_per_v']:.0f} | {point['gain']:.4f} | {point['law']:.4f} | "
                  f"{point['ratio']:.3f} | {point['lag']:.3f} |")
    print()
    print("| corner | band | share end | fref GHz | judged | count | trim | vd V | K_DL ps/V | Icp uA | held gain | "
          "lag cycles | ringing gain | retention | fref/f_bw | checks |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        start = (f"| {row['corner']} | {row['band']} | {row['end']} | {row['fref_ghz']:.3f} | "
                 f"{'yes' if row['judged'] else 'no'} |")
        checks = "fail" if row["failures"] else "pass" if row["judged"] else "-"
        if "gain" not in row:
            print(f"{start} - | - | - | - | - | - | - | - | - | no lock | {checks} |")
            continue
        print(f"{start} {row['count']} | {row['trim']} | {row['vd']:+.3f} | {row['k_dl_ps_per_v']:.0f} | "
              f"{row['icp_ua']:.2f} | {row['gain']:.4f} | {row['lag']:.3f} | {row['ringing_gain']:.4f} | "
              f"{row['retention']:.4f}{' complex' if row['complex'] else ''} | {row['fref_over_bw']:.1f} | "
              f"{checks} |")
    print()

    failing = [row for row in rows if row["failures"]]
    for row in failing:
        print(f"FAIL {row['corner']} band {row['band']} {row['end']} at {row['fref_ghz']:.3f} GHz: "
              + "; ".join(row["failures"]))
    if failing:
        print()
    inside = False
    try:
        low, high = worst(rows)
    except TableError as error:
        print(f"no worst judged fref/f_bw: {error}")
    else:
        print(f"lowest judged fref/f_bw = {low['fref_over_bw']:.2f} ({low['corner']}, band {low['band']}, "
              f"{low['fref_ghz']:.3f} GHz)")
        print(f"highest judged fref/f_bw = {high['fref_over_bw']:.2f} ({high['corner']}, band {high['band']}, "
              f"{high['fref_ghz']:.3f} GHz)")
        inside = LIMITS[0] <= low["fref_over_bw"] and high["fref_over_bw"] <= LIMITS[1]
    print(f"inside fref/{LIMITS[0]:g} to fref/{LIMITS[1]:g}: {'yes' if inside else 'no'}")
    print(f"judged rows failing the checks: {len(failing)}")
    if args.json:
        checks = [{"corner": row["corner"], "band": row["band"], "end": row["end"], "fref_ghz": row["fref_ghz"],
                   "failures": row["failures"]} for row in rows if row["judged"]]
        Path(args.json).write_text(json.dumps({
            "trim_band": values, "notes": notes, "rows": rows, "checks": checks,
            "passed": inside and not failing,
            "steps": {corner.name: corner.step.points for corner in corners},
            "shares_ghz": {name: {str(band): [v * 1e-9 for v in share] for band, share in kept[name].items()}
                           for name in kept}}, indent=1) + "\n")
    return 0 if inside and not failing else 1


if __name__ == "__main__":
    sys.exit(main())
