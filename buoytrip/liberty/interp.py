import math
from bisect import bisect_right
from dataclasses import dataclass

import numpy as np

PCT_LIMIT = 5.0
FLOOR_S = 2e-12

SLEW = "slew"
LOAD = "load"
BOTH = "both"


@dataclass(frozen=True)
class PointError:
    table_s: float
    reference_s: float
    error_s: float
    error_pct: float
    allowance_s: float

    @property
    def ratio(self):
        return abs(self.error_s) / self.allowance_s

    @property
    def passes(self):
        return abs(self.error_s) <= self.allowance_s


def _finite(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _axis(axis, name):
    if axis is None:
        raise ValueError(f"{name} is missing")
    points = [_finite(value, name) for value in axis]
    if len(points) < 2:
        raise ValueError(f"{name} needs at least 2 points, got {len(points)}")
    for lower, upper in zip(points, points[1:]):
        if not upper > lower:
            raise ValueError(f"{name} is not strictly increasing at {lower!r}, {upper!r}")
    return points


def _table(index_1, index_2, values):
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    if values is None:
        raise ValueError("values are missing")
    try:
        grid = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"values are not a numeric table: {error}") from None
    if grid.shape != (len(axis_1), len(axis_2)):
        raise ValueError(
            f"values have shape {grid.shape}, axes need ({len(axis_1)}, {len(axis_2)})")
    if not np.all(np.isfinite(grid)):
        raise ValueError("values contain NaN or infinity")
    return axis_1, axis_2, grid


def _interval(axis, value):
    # same choice as OpenSTA findAxisIndex: the outermost interval is used
    # beyond either end, and a grid point starts the interval above it
    last = len(axis) - 1
    if value <= axis[0]:
        return 0
    if value >= axis[last]:
        return last - 1
    return bisect_right(axis, value) - 1


def _fraction(axis, index, value):
    return (value - axis[index]) / (axis[index + 1] - axis[index])


def bilinear(index_1, index_2, values, x, y):
    axis_1, axis_2, grid = _table(index_1, index_2, values)
    x = _finite(x, "x")
    y = _finite(y, "y")

    i = _interval(axis_1, x)
    j = _interval(axis_2, y)
    dx = _fraction(axis_1, i, x)
    dy = _fraction(axis_2, j, y)

    return float(
        (1 - dx) * (1 - dy) * grid[i, j]
        + dx * (1 - dy) * grid[i + 1, j]
        + dx * dy * grid[i + 1, j + 1]
        + (1 - dx) * dy * grid[i, j + 1])


def midpoints(axis):
    points = _axis(axis, "axis")
    return [(lower + upper) / 2 for lower, upper in zip(points, points[1:])]


def offgrid_points(index_1, index_2):
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    slew_mid = midpoints(axis_1)
    load_mid = midpoints(axis_2)

    points = [(x, y, SLEW) for y in axis_2 for x in slew_mid]
    points += [(x, y, LOAD) for x in axis_1 for y in load_mid]
    points += [(x, y, BOTH) for x in slew_mid for y in load_mid]
    return points


def allowance(reference_s, pct=PCT_LIMIT, floor_s=FLOOR_S):
    reference_s = _finite(reference_s, "reference")
    pct = _finite(pct, "pct")
    floor_s = _finite(floor_s, "floor_s")
    if pct < 0 or floor_s < 0:
        raise ValueError(f"negative limit: pct={pct}, floor_s={floor_s}")
    limit = max(pct / 100 * abs(reference_s), floor_s)
    if limit <= 0:
        raise ValueError("allowance is zero, so no point could pass")
    return limit


def point_error(table_s, reference_s, pct=PCT_LIMIT, floor_s=FLOOR_S):
    table_s = _finite(table_s, "table value")
    reference_s = _finite(reference_s, "reference")
    error_s = table_s - reference_s

    if reference_s != 0:
        error_pct = 100 * error_s / abs(reference_s)
    elif error_s == 0:
        error_pct = 0.0
    else:
        error_pct = math.copysign(math.inf, error_s)

    return PointError(
        table_s=table_s,
        reference_s=reference_s,
        error_s=error_s,
        error_pct=error_pct,
        allowance_s=allowance(reference_s, pct, floor_s))


def worst(errors):
    if errors is None:
        raise ValueError("no errors given")
    chosen = None
    for error in errors:
        if not isinstance(error, PointError):
            raise ValueError(f"not a PointError: {error!r}")
        if chosen is None or error.ratio > chosen.ratio:
            chosen = error
    if chosen is None:
        raise ValueError("no errors given")
    return chosen


def _enclosing(axis, value, name):
    index = bisect_right(axis, value) - 1
    if index < 0 or index >= len(axis) - 1 or value == axis[index]:
        raise ValueError(f"{name} {value!r} is not inside an interval of the axis")
    return index


def failing_intervals(index_1, index_2, results):
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    if results is None:
        raise ValueError("results are missing")

    slew_intervals = set()
    load_intervals = set()
    count = 0
    for entry in results:
        try:
            (x, y, kind), error = entry
        except (TypeError, ValueError):
            raise ValueError(f"result is not ((x, y, kind), PointError): {entry!r}") from None
        if not isinstance(error, PointError):
            raise ValueError(f"result at ({x!r}, {y!r}) has no PointError")
        if kind not in (SLEW, LOAD, BOTH):
            raise ValueError(f"unknown kind {kind!r}")
        x = _finite(x, "x")
        y = _finite(y, "y")
        count += 1

        # only the off-grid axis of a point is refined
        slew_index = _enclosing(axis_1, x, "slew") if kind in (SLEW, BOTH) else None
        load_index = _enclosing(axis_2, y, "load") if kind in (LOAD, BOTH) else None
        if error.passes:
            continue
        if slew_index is not None:
            slew_intervals.add(slew_index)
        if load_index is not None:
            load_intervals.add(load_index)

    if count == 0:
        raise ValueError("no results given")
    return sorted(slew_intervals), sorted(load_intervals)
