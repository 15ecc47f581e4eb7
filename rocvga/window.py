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


def _hull(x, y, upper):
    sign = -1.0 if upper else 1.0
    chain = []
    for point in zip(x, sign * y):
        while len(chain) >= 2:
            (x0, y0), (x1, y1) = chain[-2], chain[-1]
            if (x1 - x0) * (point[1] - y0) - (y1 - y0) * (point[0] - x0) > 0:
                break
            chain.pop()
        chain.append(point)
    return [(px, sign * py) for px, py in chain]


def minimax_line(x, y):
    """Offset, slope and error of the straight line with the least largest vertical distance
    to every point (x ascending)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 2:
        return (float(y[0]) if len(y) else 0.0), 0.0, 0.0
    best = (np.inf, 0.0, 0.0)
    for upper in (False, True):
        chain = _hull(x, y, upper)
        for (x0, y0), (x1, y1) in zip(chain, chain[1:]):
            slope = (y1 - y0) / (x1 - x0)
            residual = y - (y0 + slope * (x - x0))
            width = -residual.min() if upper else residual.max()
            if width < best[0]:
                # the line runs midway between the hull edge and the farthest point
                shift = -width / 2 if upper else width / 2
                best = (width, y0 - slope * x0 + shift, slope)
    return best[1], best[2], best[0] / 2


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
