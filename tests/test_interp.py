import math

import numpy as np
import pytest

from buoytrip.liberty.interp import (
    allowance,
    bilinear,
    failing_intervals,
    midpoints,
    offgrid_points,
    point_error,
    worst,
)

PS = 1e-12
FF = 1e-15

SLEW_AXIS = [10 * PS, 50 * PS, 200 * PS]
LOAD_AXIS = [1 * FF, 4 * FF, 10 * FF, 30 * FF]
TABLE_PS = [
    [20.0, 35.0, 60.0, 130.0],
    [28.0, 44.0, 71.0, 143.0],
    [55.0, 73.0, 104.0, 181.0],
]
TABLE = [[value * PS for value in row] for row in TABLE_PS]


def lookup(x, y):
    return bilinear(SLEW_AXIS, LOAD_AXIS, TABLE, x, y)


def separable(x, y):
    # interpolate along load first, then along slew
    column = [np.interp(y, LOAD_AXIS, row) for row in TABLE]
    return float(np.interp(x, SLEW_AXIS, column))


def error_with_ratio(ratio, reference_s=100 * PS):
    return point_error(reference_s + ratio * 0.05 * reference_s, reference_s)


# interpolation

def test_grid_points_are_exact():
    for i, x in enumerate(SLEW_AXIS):
        for j, y in enumerate(LOAD_AXIS):
            assert lookup(x, y) == pytest.approx(TABLE[i][j], rel=1e-12)


def test_hand_calculation():
    x = 20 * PS
    y = 6 * FF
    dx = (20 - 10) / (50 - 10)
    dy = (6 - 4) / (10 - 4)
    expected_ps = (
        (1 - dx) * (1 - dy) * 35.0
        + dx * (1 - dy) * 44.0
        + dx * dy * 71.0
        + (1 - dx) * dy * 60.0)
    assert expected_ps == pytest.approx(45.75)
    assert lookup(x, y) == pytest.approx(45.75 * PS, rel=1e-12)


def test_swapped_axes_give_a_different_answer():
    transposed = [list(column) for column in zip(*TABLE)]
    swapped = bilinear(LOAD_AXIS, SLEW_AXIS, transposed, 6 * FF, 20 * PS)
    assert swapped == pytest.approx(lookup(20 * PS, 6 * FF), rel=1e-12)
    with pytest.raises(ValueError):
        bilinear(SLEW_AXIS, LOAD_AXIS, transposed, 20 * PS, 6 * FF)


@pytest.mark.parametrize("x, y", [
    (30 * PS, 1 * FF),
    (125 * PS, 4 * FF),
    (125 * PS, 30 * FF),
    (10 * PS, 2.5 * FF),
    (200 * PS, 20 * FF),
    (30 * PS, 7 * FF),
    (125 * PS, 20 * FF),
    (70 * PS, 23 * FF),
])
def test_off_grid_matches_separable_interpolation(x, y):
    assert lookup(x, y) == pytest.approx(separable(x, y), rel=1e-12)


def test_last_interval_centre():
    expected_ps = (143.0 + 181.0 + 71.0 + 104.0) / 4
    assert lookup(125 * PS, 20 * FF) == pytest.approx(expected_ps * PS, rel=1e-12)


# extrapolation

def test_extrapolates_below_slew_axis():
    dx = (0 - 10) / (50 - 10)
    expected_ps = (1 - dx) * 35.0 + dx * 44.0
    assert expected_ps == pytest.approx(32.75)
    assert lookup(0.0, 4 * FF) == pytest.approx(expected_ps * PS, rel=1e-12)


def test_extrapolates_above_slew_axis():
    dx = (260 - 50) / (200 - 50)
    expected_ps = (1 - dx) * 28.0 + dx * 55.0
    assert expected_ps == pytest.approx(65.8)
    assert lookup(260 * PS, 1 * FF) == pytest.approx(expected_ps * PS, rel=1e-12)


def test_extrapolates_below_load_axis():
    dy = (0 - 1) / (4 - 1)
    expected_ps = (1 - dy) * 20.0 + dy * 35.0
    assert expected_ps == pytest.approx(15.0)
    assert lookup(10 * PS, 0.0) == pytest.approx(expected_ps * PS, rel=1e-12)


def test_extrapolates_above_load_axis():
    dy = (40 - 10) / (30 - 10)
    expected_ps = (1 - dy) * 71.0 + dy * 143.0
    assert expected_ps == pytest.approx(179.0)
    assert lookup(50 * PS, 40 * FF) == pytest.approx(expected_ps * PS, rel=1e-12)


def test_extrapolates_past_both_axes():
    dx = (0 - 10) / (50 - 10)
    dy = (0 - 1) / (4 - 1)
    expected_ps = (
        (1 - dx) * (1 - dy) * 20.0
        + dx * (1 - dy) * 28.0
        + dx * dy * 44.0
        + (1 - dx) * dy * 35.0)
    assert lookup(0.0, 0.0) == pytest.approx(expected_ps * PS, rel=1e-12)


# off-grid points

def test_midpoints():
    assert midpoints([1.0, 3.0, 7.0]) == [2.0, 5.0]
    with pytest.raises(ValueError):
        midpoints([1.0])


def test_offgrid_points_cover_every_interval():
    points = offgrid_points(SLEW_AXIS, LOAD_AXIS)
    kinds = [kind for _, _, kind in points]
    assert kinds.count("slew") == 2 * 4
    assert kinds.count("load") == 3 * 3
    assert kinds.count("both") == 2 * 3
    assert len(set(points)) == len(points)

    slew_mid = midpoints(SLEW_AXIS)
    load_mid = midpoints(LOAD_AXIS)
    assert slew_mid == pytest.approx([30 * PS, 125 * PS])
    assert load_mid == pytest.approx([2.5 * FF, 7 * FF, 20 * FF])
    for x, y, kind in points:
        if kind == "slew":
            assert x in slew_mid and y in LOAD_AXIS
        elif kind == "load":
            assert x in SLEW_AXIS and y in load_mid
        else:
            assert x in slew_mid and y in load_mid

    assert (slew_mid[-1], LOAD_AXIS[-1], "slew") in points
    assert (SLEW_AXIS[-1], load_mid[-1], "load") in points
    assert (slew_mid[-1], load_mid[-1], "both") in points


# error bound

def test_allowance_percent_and_floor():
    assert allowance(100 * PS) == pytest.approx(5 * PS)
    assert allowance(-100 * PS) == pytest.approx(5 * PS)
    assert allowance(20 * PS) == pytest.approx(2 * PS)
    assert allowance(0.0) == pytest.approx(2 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_five_percent(sign):
    reference = 100 * PS
    assert not point_error(reference + sign * 5.001 * PS, reference).passes
    assert point_error(reference + sign * 4.999 * PS, reference).passes


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_two_ps_floor(sign):
    reference = 20 * PS
    assert not point_error(reference + sign * 2.001 * PS, reference).passes
    assert point_error(reference + sign * 1.999 * PS, reference).passes


def test_point_error_fields():
    result = point_error(103 * PS, 100 * PS)
    assert result.error_s == pytest.approx(3 * PS)
    assert result.error_pct == pytest.approx(3.0)
    assert result.allowance_s == pytest.approx(5 * PS)
    assert result.ratio == pytest.approx(0.6)
    assert result.passes

    low = point_error(97 * PS, 100 * PS)
    assert low.error_s == pytest.approx(-3 * PS)
    assert low.error_pct == pytest.approx(-3.0)


def test_point_error_zero_reference():
    result = point_error(1 * PS, 0.0)
    assert result.error_pct == math.inf
    assert result.passes


def test_missing_reference_raises():
    with pytest.raises(ValueError):
        point_error(10 * PS, None)
    with pytest.raises(ValueError):
        point_error(None, 10 * PS)
    with pytest.raises(ValueError):
        point_error(10 * PS, math.nan)
    with pytest.raises(ValueError):
        allowance(None)


# worst point

def test_worst_in_both_orders():
    small = error_with_ratio(0.5)
    large = error_with_ratio(1.2)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_uses_ratio_not_seconds():
    big_seconds = point_error(1010 * PS, 1000 * PS)
    big_ratio = point_error(21.5 * PS, 20 * PS)
    assert big_seconds.ratio == pytest.approx(0.2)
    assert big_ratio.ratio == pytest.approx(0.75)
    assert worst([big_seconds, big_ratio]) is big_ratio
    assert worst([big_ratio, big_seconds]) is big_ratio


def test_worst_tie_keeps_first():
    first = point_error(103 * PS, 100 * PS)
    second = point_error(103 * PS, 100 * PS)
    assert worst([first, second]) is first
    assert worst([second, first]) is second


def test_worst_rejects_empty_or_garbled():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst(None)
    with pytest.raises(ValueError):
        worst([error_with_ratio(0.5), None])


# garbled tables

@pytest.mark.parametrize("index_1, index_2, values", [
    (SLEW_AXIS, LOAD_AXIS, [row[:] for row in TABLE[:2]]),
    (SLEW_AXIS, LOAD_AXIS, [row[:3] for row in TABLE]),
    (SLEW_AXIS, LOAD_AXIS, [TABLE[0], TABLE[1][:3], TABLE[2]]),
    (SLEW_AXIS, LOAD_AXIS, [TABLE[0], TABLE[1], [math.nan] * 4]),
    (SLEW_AXIS, LOAD_AXIS, [TABLE[0], TABLE[1], [math.inf] * 4]),
    (SLEW_AXIS, LOAD_AXIS, None),
    ([50 * PS, 10 * PS, 200 * PS], LOAD_AXIS, TABLE),
    (SLEW_AXIS, [1 * FF, 10 * FF, 4 * FF, 30 * FF], TABLE),
    ([10 * PS, 10 * PS, 200 * PS], LOAD_AXIS, TABLE),
    ([10 * PS, math.nan, 200 * PS], LOAD_AXIS, TABLE),
    ([10 * PS], LOAD_AXIS, [TABLE[0]]),
    (None, LOAD_AXIS, TABLE),
])
def test_garbled_table_raises(index_1, index_2, values):
    with pytest.raises(ValueError):
        bilinear(index_1, index_2, values, 30 * PS, 7 * FF)


@pytest.mark.parametrize("x, y", [(math.nan, 7 * FF), (30 * PS, None)])
def test_garbled_point_raises(x, y):
    with pytest.raises(ValueError):
        lookup(x, y)


def test_offgrid_points_reject_unsorted_axis():
    with pytest.raises(ValueError):
        offgrid_points([50 * PS, 10 * PS], LOAD_AXIS)


# failing intervals

def graded(fail):
    results = []
    for point in offgrid_points(SLEW_AXIS, LOAD_AXIS):
        ratio = 1.01 if point in fail else 0.99
        results.append((point, error_with_ratio(ratio)))
    return results


def test_failing_intervals():
    slew_mid = midpoints(SLEW_AXIS)
    load_mid = midpoints(LOAD_AXIS)
    fail = {
        (slew_mid[1], LOAD_AXIS[1], "slew"),
        (SLEW_AXIS[1], load_mid[0], "load"),
        (slew_mid[0], load_mid[2], "both"),
    }
    results = graded(fail)
    assert sum(not error.passes for _, error in results) == 3

    slew, load = failing_intervals(SLEW_AXIS, LOAD_AXIS, results)
    assert slew == [0, 1]
    assert load == [0, 2]


def test_no_failing_intervals():
    assert failing_intervals(SLEW_AXIS, LOAD_AXIS, graded(set())) == ([], [])


def test_failing_intervals_reject_garbled_results():
    with pytest.raises(ValueError):
        failing_intervals(SLEW_AXIS, LOAD_AXIS, [])
    with pytest.raises(ValueError):
        failing_intervals(SLEW_AXIS, LOAD_AXIS, [((30 * PS, 4 * FF, "slew"), None)])
    with pytest.raises(ValueError):
        failing_intervals(SLEW_AXIS, LOAD_AXIS, [((50 * PS, 4 * FF, "slew"), error_with_ratio(2.0))])
    with pytest.raises(ValueError):
        failing_intervals(SLEW_AXIS, LOAD_AXIS, [((300 * PS, 4 * FF, "slew"), error_with_ratio(2.0))])
    with pytest.raises(ValueError):
        failing_intervals(SLEW_AXIS, LOAD_AXIS, [((30 * PS, 4 * FF, "corner"), error_with_ratio(2.0))])
