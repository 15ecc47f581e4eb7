"""Widest window of a curve that stays within a tolerance of a straight line."""

from dataclasses import dataclass

import numpy as np

from rocvga import record


@dataclass
class Window:
    span: float
    start: int
    end: int
    low: float
    high: float
    error: float


def minimax_line(x, y):
    """Offset, slope and error of the straight line with the least largest vertical distance
    to every point (x ascending), by the exchange method: three reference points with equal
    alternating error, swapped for the worst point until none lies farther out."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 2:
        return (float(y[0]) if len(y) else 0.0), 0.0, 0.0
    if len(x) == 2:
        slope = (y[1] - y[0]) / (x[1] - x[0])
        return float(y[0] - slope * x[0]), float(slope), 0.0
    reference = [0, len(x) // 2, len(x) - 1]
    for _ in range(4 * len(x)):
        # y = offset + slope x + (-1)^k level at the three reference points
        offset, slope, level = np.linalg.solve(np.column_stack([np.ones(3), x[reference], [1.0, -1.0, 1.0]]),
                                               y[reference])
        residual = y - offset - slope * x
        worst = int(np.argmax(np.abs(residual)))
        if worst in reference or abs(residual[worst]) <= abs(level) * (1 + 1e-9) + 1e-12:
            return float(offset), float(slope), float(abs(residual[worst]))
        reference = _exchange(reference, worst, np.sign(residual[worst]), np.sign(residual[reference]))
    raise ValueError("the exchange method did not settle")


def _exchange(reference, worst, sign, signs):
    first, middle, last = reference
    if worst < first:
        return [worst, middle, last] if sign == signs[0] else [worst, first, middle]
    if worst > last:
        return [first, middle, worst] if sign == signs[2] else [middle, last, worst]
    if worst < middle:
        return [worst, middle, last] if sign == signs[0] else [first, worst, last]
    return [first, worst, last] if sign == signs[1] else [first, middle, worst]


def minimax_error(x, y):
    """Half the least vertical width of a strip that holds every point (x ascending)."""
    return minimax_line(x, y)[2]


def widest(x, y, tolerance):
    """The contiguous run of points with the largest span of y whose best straight-line fit
    (minimax, free offset and slope) keeps every point within the tolerance."""
    x, y = record.columns(x, y, 3)
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")

    # the fit error only grows as a window widens, so the end never moves back
    found = Window(0.0, 0, 0, y[0], y[0], 0.0)
    end = 1
    for start in range(len(x) - 1):
        end = max(end, start + 1)
        while end + 1 < len(x) and minimax_error(x[start:end + 2], y[start:end + 2]) <= tolerance:
            end += 1
        part = y[start:end + 1]
        span = part.max() - part.min()
        if span > found.span:
            found = Window(span, start, end, part.min(), part.max(), minimax_error(x[start:end + 1], part))
    return found


def exponential(x, current, tolerance_db):
    """Widest window of a current within tolerance_db of an exponential in x."""
    current = np.asarray(current, float)
    if np.any(current <= 0):
        raise ValueError("an exponential window needs a current that is positive everywhere")
    return widest(x, 20 * np.log10(current), tolerance_db)


# windows with their ends between samples

@dataclass
class Range:
    span: float
    start: float
    end: float
    low: float
    high: float


FLAT_DB = 0.003
FINE_V = 0.004
EDGE_V = 1e-5
START_V = 1e-3
COARSE_V = 0.01
SAME_DB = 1e-9


def _leaves_floor(y, flat=FLAT_DB):
    """The first sample more than flat above the record's first, after two on the floor."""
    above = np.nonzero(y - y[0] > flat)[0]
    if len(above) == 0 or above[0] < 2:
        raise ValueError("the record must hold two samples on its floor before it turns on")
    return int(above[0])


def turn_on(x, y, flat=FLAT_DB):
    """Where a record that is flat up to a sharp turn-on leaves its floor: the first sample on
    the rise, the turn-on itself, where the cubic through the first four samples of the rise
    meets the floor, and the cubic's slope there.

    A hot part rounds its turn-on off over a mV or so, and a sample there sits above the
    floor but ahead of the turn-on, off the rise. The rise is first fitted from the second
    sample above the floor; where that fit meets the floor beyond the first sample, the first
    sample is left out, and otherwise it is taken into the fit."""
    first = _leaves_floor(y, flat)
    if len(x) - first < 5:
        raise ValueError("the record must hold five samples above its turn-on")
    low = x[first - 1] - (x[first] - x[first - 1])

    def meeting(rise):
        curve = np.polyfit(x[rise:rise + 4] - x[rise], y[rise:rise + 4] - y[0], 3)
        found = [r.real for r in np.roots(curve) if abs(r.imag) < 1e-12 and low - x[rise] <= r.real <= 0]
        if not found:
            return None
        at = max(found)
        return rise, x[rise] + at, np.polyval(np.polyder(curve), at)

    later = meeting(first + 1)
    if later is not None and later[1] > x[first]:
        return later
    found = meeting(first) or later
    if found is None:
        raise ValueError("the samples above the floor do not rise from it")
    return found


def _spline(x, y, slope):
    """Second derivatives of the cubic spline with the given first slope and a free far end."""
    n = len(x)
    h = np.diff(x)
    d = np.diff(y) / h
    lower, diagonal, upper, right = np.zeros(n), np.ones(n), np.zeros(n), np.zeros(n)
    diagonal[0], upper[0], right[0] = 2 * h[0], h[0], 6 * (d[0] - slope)
    lower[1:-1], diagonal[1:-1], upper[1:-1] = h[:-1], 2 * (h[:-1] + h[1:]), h[1:]
    right[1:-1] = 6 * np.diff(d)
    for k in range(1, n):
        factor = lower[k] / diagonal[k - 1]
        diagonal[k] -= factor * upper[k - 1]
        right[k] -= factor * right[k - 1]
    second = np.zeros(n)
    second[-1] = right[-1] / diagonal[-1]
    for k in range(n - 2, -1, -1):
        second[k] = (right[k] - upper[k] * second[k + 1]) / diagonal[k]
    return second


def _spline_at(x, y, second, at):
    k = np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2)
    h = x[k + 1] - x[k]
    left, right = x[k + 1] - at, at - x[k]
    return (second[k] * left ** 3 + second[k + 1] * right ** 3) / (6 * h) \
        + (y[k] / h - second[k] * h / 6) * left + (y[k + 1] / h - second[k + 1] * h / 6) * right


class _Curve:
    """A record flat up to a sharp turn-on and smooth above it, as a fine polyline: the floor's
    samples, the turn-on, and a spline through the samples above it. A record dense enough to
    show the turn-on's own shape is taken as it is."""

    def __init__(self, x, y, as_sampled=False, fine=FINE_V):
        if as_sampled:
            self.x, self.y, self.knee = x, y, x[_leaves_floor(y) - 1]
            return
        first, knee, slope = turn_on(x, y)
        self.knee = knee
        nodes_x = np.concatenate([[knee], x[first:]])
        nodes_y = np.concatenate([[y[0]], y[first:]])
        second = _spline(nodes_x, nodes_y, slope)
        count = max(2, int(np.ceil((nodes_x[-1] - knee) / fine)) + 1)
        rise_x = np.linspace(knee, nodes_x[-1], count)
        floor = np.arange(len(x)) < first
        floor &= (x < knee) & (y - y[0] <= FLAT_DB)
        self.x = np.concatenate([x[floor], rise_x])
        self.y = np.concatenate([y[floor], _spline_at(nodes_x, nodes_y, second, rise_x)])

    def at(self, where):
        return np.interp(where, self.x, self.y)

    def part(self, start, end):
        inside = slice(np.searchsorted(self.x, start, "right"), np.searchsorted(self.x, end, "left"))
        return (np.concatenate([[start], self.x[inside], [end]]),
                np.concatenate([[self.at(start)], self.y[inside], [self.at(end)]]))

    def error(self, start, end):
        return minimax_error(*self.part(start, end))


def _reach(curve, start, tolerance, hint):
    """The farthest end from start whose window keeps the tolerance, and its span."""
    top = curve.x[-1]
    if curve.error(start, top) <= tolerance:
        end = top
    else:
        # vertices: gallop from the hint, then halve; then halve inside the last segment
        vertices = curve.x
        good = int(np.searchsorted(vertices, start, "right")) - 1
        bad = len(vertices) - 1
        guess = min(max(int(np.searchsorted(vertices, hint)), good + 1), bad)
        step = 1
        while guess < bad and curve.error(start, vertices[guess]) <= tolerance:
            good = guess
            guess = min(guess + step, bad)
            step *= 2
        if guess < bad:
            bad = guess
        while bad - good > 1:
            middle = (good + bad) // 2
            if curve.error(start, vertices[middle]) <= tolerance:
                good = middle
            else:
                bad = middle
        low, high = max(vertices[good], start), vertices[bad]
        while high - low > EDGE_V:
            middle = 0.5 * (low + high)
            if curve.error(start, middle) <= tolerance:
                low = middle
            else:
                high = middle
        end = low
    _, values = curve.part(start, end)
    return Range(float(values.max() - values.min()), float(start), float(end),
                 float(values.min()), float(values.max()))


def resolved(x, y, tolerance, as_sampled=False):
    """Widest window of a record within the tolerance of a straight line, with its ends placed
    between the samples, for a record that is flat up to a sharp turn-on and smooth above it.

    A window that starts well down the floor holds more error and no more span than one that
    starts at the turn-on, so starts are tried from just below the turn-on up, at steps of at
    least COARSE_V until no window could beat the best, then on finer steps around the best."""
    x, y = record.columns(x, y, 7)
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    curve = _Curve(x, y, as_sampled)
    step = max(float(np.median(np.diff(x))), COARSE_V)
    rise = curve.y.max()
    best = _reach(curve, curve.knee, tolerance, curve.knee)
    tried = {curve.knee}

    def attempt(start):
        nonlocal best
        tried.add(start)
        found = _reach(curve, start, tolerance, best.end)
        # a start further down the floor only ties
        if found.span > best.span + SAME_DB:
            best = found

    for start in curve.knee + step * np.arange(-1, len(x)):
        if start >= curve.x[-1] or rise - curve.at(start) <= best.span:
            break
        if start >= curve.x[0]:
            attempt(start)
    while step > START_V:
        step /= 4
        for start in best.start + step * np.arange(-4, 5):
            if curve.x[0] <= start < curve.x[-1] and start not in tried:
                attempt(start)
    return best


def resolved_exponential(x, current, tolerance_db, as_sampled=False):
    """Widest window of a current within tolerance_db of an exponential in x, ends between samples."""
    current = np.asarray(current, float)
    if np.any(current <= 0):
        raise ValueError("an exponential window needs a current that is positive everywhere")
    return resolved(x, 20 * np.log10(current), tolerance_db, as_sampled)
