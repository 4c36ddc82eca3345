# PCE range
from dataclasses import dataclass, replace

from .. import values

THRESHOLD = 20.0
PATHS = ("lp", "hp")


class SpanError(ValueError):
    """Sweep points the range cannot be taken from: empty, not finite, repeated or of an unknown path."""


@dataclass(frozen=True)
class Point:
    """One sweep point: measured input power, PCE and the selected path, with its drive amplitude if known."""

    p_in_dbm: float
    pce_pct: float
    path: str
    amplitude: float | None = None
    branch: str | None = None

    def describe(self):
        text = f"{self.p_in_dbm:.3f} dBm {self.pce_pct:.3f} % {self.path}"
        if self.amplitude is not None:
            text += f" at {self.amplitude * 1e3:.2f} mV"
        if self.branch:
            text += f" {self.branch}"
        return text


@dataclass(frozen=True)
class Edge:
    """One end of a span: where it lies, the passing point inside it and the point beyond it."""

    dbm: float
    inside: Point
    outside: Point | None
    kind: str

    def describe(self):
        if self.kind == "interpolated":
            return f"{self.dbm:.3f} dBm, interpolated between {self.inside.describe()} and {self.outside.describe()}"
        if self.kind == "path change":
            return f"{self.inside.describe()}, beside {self.outside.describe()} of the other path"
        return f"{self.inside.describe()}, the end of the sweep"


@dataclass(frozen=True)
class Span:
    """The widest contiguous span of input power with PCE at or above the threshold."""

    width_db: float
    low: Edge | None
    high: Edge | None
    runs: tuple
    threshold: float
    note: str

    def describe(self):
        if self.low is None:
            return f"range 0 dB: {self.note}"
        others = len(self.runs) - 1
        text = f"range {self.width_db:.3f} dB from {self.low.describe()} to {self.high.describe()}"
        if others:
            text += f"; {others} narrower span{'s' if others > 1 else ''} left out"
        return text


def finite(value, label):
    return values.finite(value, label, SpanError)

def check_point(point, paths, where):
    if not isinstance(point, Point):
        try:
            point = Point(*point)
        except TypeError:
            raise SpanError(f"{where}: {point!r} is not (p_in_dbm, pce_pct, path[, amplitude])") from None
    path = point.path
    if not isinstance(path, str) or not path.strip():
        raise SpanError(f"{where}: no path given")
    path = path.strip().lower()
    if path not in paths:
        raise SpanError(f"{where}: path {point.path!r} is none of {', '.join(paths)}")
    amplitude = None if point.amplitude is None else finite(point.amplitude, f"{where}: amplitude")
    if amplitude is not None and amplitude <= 0:
        raise SpanError(f"{where}: amplitude {amplitude} V must be positive")
    return replace(point, p_in_dbm=finite(point.p_in_dbm, f"{where}: P_in"),
                   pce_pct=finite(point.pce_pct, f"{where}: PCE"), path=path, amplitude=amplitude)


def check_points(points, paths, label="sweep"):
    """Points checked and ordered by input power, with no input power twice."""
    if points is None:
        raise SpanError(f"{label}: no points")
    points = [check_point(point, paths, f"{label} point {number}") for number, point in enumerate(points, start=1)]
    if not points:
        raise SpanError(f"{label}: no points")
    ordered = sorted(points, key=lambda point: point.p_in_dbm)
    for before, after in zip(ordered, ordered[1:]):
        if before.p_in_dbm == after.p_in_dbm:
            raise SpanError(f"{label}: P_in {after.p_in_dbm} dBm appears twice")

    # Refuse a sweep whose input power does not rise with its drive
    given = [point.amplitude is not None for point in ordered]
    if any(given) and not all(given):
        raise SpanError(f"{label}: some points have an amplitude and some do not")
    if all(given):
        keys = [amplitude_key(point.amplitude) for point in ordered]
        for point, key in zip(ordered, keys):
            if keys.count(key) > 1:
                raise SpanError(f"{label}: amplitude {point.amplitude} V appears twice")
        for before, after in zip(ordered, ordered[1:]):
            if after.amplitude <= before.amplitude:
                raise SpanError(f"{label}: P_in does not rise with the amplitude between "
                                f"{before.describe()} and {after.describe()}")
    return ordered


def crossing(inside, outside, threshold):
    """Input power where PCE meets the threshold, linear in PCE against dB."""
    share = (threshold - outside.pce_pct) / (inside.pce_pct - outside.pce_pct)
    return outside.p_in_dbm + share * (inside.p_in_dbm - outside.p_in_dbm)


def edge(inside, outside, threshold):
    if outside is None:
        return Edge(inside.p_in_dbm, inside, None, "sweep end")
    if outside.path != inside.path:
        return Edge(inside.p_in_dbm, inside, outside, "path change")
    return Edge(crossing(inside, outside, threshold), inside, outside, "interpolated")


def pce_range(points, threshold=THRESHOLD, paths=PATHS):
    """The widest run of neighbouring points with PCE >= threshold, its ends interpolated within one path only.

    A tie goes to the span at lower input power.
    """
    threshold = finite(threshold, "threshold")
    ordered = check_points(points, paths)
    passing = [point.pce_pct >= threshold for point in ordered]

    # Collect the runs of passing points
    runs = []
    index = 0
    while index < len(ordered):
        if not passing[index]:
            index += 1
            continue
        first = index
        while index + 1 < len(ordered) and passing[index + 1]:
            index += 1
        below = ordered[first - 1] if first > 0 else None
        above = ordered[index + 1] if index + 1 < len(ordered) else None
        runs.append((edge(ordered[first], below, threshold), edge(ordered[index], above, threshold)))
        index += 1

    if not runs:
        best = max(ordered, key=lambda point: point.pce_pct)
        note = (f"no point reaches {threshold:g} %, the best is {best.describe()}, "
                f"{len(ordered)} points from {ordered[0].p_in_dbm:.3f} to {ordered[-1].p_in_dbm:.3f} dBm")
        return Span(0.0, None, None, (), threshold, note)

    widths = [high.dbm - low.dbm for low, high in runs]
    widest = widths.index(max(widths))
    low, high = runs[widest]
    note = f"{len(runs)} span{'s' if len(runs) > 1 else ''} at or above {threshold:g} %"
    return Span(widths[widest], low, high, tuple((low.dbm, high.dbm) for low, high in runs), threshold, note)


def amplitude_key(amplitude):
    return float(f"{amplitude:.9e}")


def worse_branch(rising, falling, paths=PATHS):
    """One point per amplitude: the lower PCE of the two branches with its own P_in and path.

    Points are matched by drive amplitude, since the measured P_in of one input differs between
    the branches. A point on one branch only is kept as it is, and a tie keeps the rising point.
    """
    branches = {}
    for label, points in (("rising", rising), ("falling", falling)):
        checked = check_points(points, paths, f"{label} branch")
        keyed = {}
        for point in checked:
            if point.amplitude is None:
                raise SpanError(f"{label} branch: {point.describe()} has no amplitude to match the branches on")
            keyed[amplitude_key(point.amplitude)] = replace(point, branch=label)
        branches[label] = keyed

    combined = []
    for key in sorted(set(branches["rising"]) | set(branches["falling"])):
        up, down = branches["rising"].get(key), branches["falling"].get(key)
        if up is None or down is None:
            combined.append(up or down)
        else:
            combined.append(down if down.pce_pct < up.pce_pct else up)
    return combined
