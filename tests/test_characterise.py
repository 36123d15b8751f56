import math

import numpy as np
import pytest

from pincouple import cells
from pincouple.timing.arcrun import (
    Candidate,
    CharacterisationError,
    CheckPoint,
    bend_share,
    boundary_lines,
    candidates,
    check_points,
    error_figures,
    five_points,
    interpolate,
    line_point,
    midpoint_error,
    peak_points,
    screened_lines,
    slowest,
    split_intervals,
    within,
)

FAST = Candidate((("B2", 1),), "rise")
SLOW = Candidate((("B2", 1),), "fall")

# 3 slews by 4 loads, no two values alike
SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.001, 0.01, 0.05, 0.25)
TABLE = ((1.0, 2.0, 4.0, 7.0),
         (3.0, 5.0, 9.0, 13.0),
         (6.0, 11.0, 20.0, 31.0))


# state ranking

def test_slowest_in_either_order():
    assert slowest({FAST: 0.021, SLOW: 0.034}) == SLOW
    assert slowest({SLOW: 0.034, FAST: 0.021}) == SLOW


def test_slowest_tie_keeps_the_first():
    assert slowest({FAST: 0.034, SLOW: 0.034}) == FAST
    assert slowest({SLOW: 0.034, FAST: 0.034}) == SLOW


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacterisationError, match="no candidate"):
        slowest({})


# table reading

@pytest.mark.parametrize("slew, load, value", [
    (0.0325, 0.00775, 2.4375),    # first intervals, a quarter along the slews and three quarters along the loads
    (0.55, 0.15, 18.25),          # last interval of both axes, halfway
    (1.0, 0.25, 31.0),            # far corner
    (0.01, 0.001, 1.0),
])
def test_interpolate_off_the_grid(slew, load, value):
    assert interpolate(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(1.5, 0.01), (0.005, 0.01), (0.1, 0.3), (0.1, 0.0005)])
def test_interpolate_outside_the_axes_fails(slew, load):
    with pytest.raises(CharacterisationError, match="outside the table"):
        interpolate(SLEWS, LOADS, TABLE, slew, load)


@pytest.mark.parametrize("values", [
    [row[:3] for row in TABLE],
    list(zip(*TABLE)),
    [value for row in TABLE for value in row],
])
def test_garbled_table_fails(values):
    with pytest.raises(CharacterisationError, match="shape"):
        interpolate(SLEWS, LOADS, values, 0.1, 0.01)


# error bound: 2 ps below 40 ps, 5% above

@pytest.mark.parametrize("simulated, table, passes", [
    (0.010, 0.0119, True),
    (0.010, 0.0121, False),
    (0.010, 0.0081, True),
    (0.010, 0.0079, False),
    (1.000, 1.049, True),
    (1.000, 1.051, False),
    (1.000, 0.951, True),
    (1.000, 0.949, False),
    (0.100, 0.1049, True),
    (0.100, 0.1051, False),
])
def test_bound_on_both_sides(simulated, table, passes):
    assert within(table, simulated) is passes
    figures = error_figures(table, simulated)
    assert figures["passes"] is passes
    assert figures["error_ps"] == pytest.approx((table - simulated) * 1e3)
    assert figures["error_pct"] == pytest.approx(100 * (table - simulated) / simulated)


# candidates

def test_candidates_of_the_inverter():
    assert candidates(cells.cell("clkinv_8"), "A", "Y") == {
        "rise": [Candidate((), "fall")],
        "fall": [Candidate((), "rise")],
    }


def test_candidates_of_a2bb2oi_b1():
    states = [
        (("A1_N", 0), ("A2_N", 1), ("B2", 1)),
        (("A1_N", 1), ("A2_N", 0), ("B2", 1)),
        (("A1_N", 1), ("A2_N", 1), ("B2", 1)),
    ]
    assert candidates(cells.cell("a2bb2oi_1"), "B1", "Y") == {
        "rise": [Candidate(state, "fall") for state in states],
        "fall": [Candidate(state, "rise") for state in states],
    }


# check between points

@pytest.mark.parametrize("k", [0, 1, 2])
def test_midpoint_error_of_a_parabola(k):
    # 2x^2 misses its chord's middle by 2 h^2 / 4
    axis = [0.0, 1.0, 3.0, 4.0]
    values = [2 * x * x for x in axis]
    width = axis[k + 1] - axis[k]
    assert midpoint_error(axis, values, k) == pytest.approx(width ** 2 / 2, rel=1e-9)


def test_midpoint_error_of_a_line_is_zero():
    assert midpoint_error([0.0, 1.0, 3.0], [1.0, 3.0, 7.0], 1) == pytest.approx(0.0, abs=1e-12)


def test_five_points_on_the_shipped_axes():
    axis = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    assert five_points(axis, axis) == [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]
    assert five_points(axis, axis[:5]) == [(0, 0), (0, 4), (6, 0), (6, 4), (3, 2)]


# points of the check between grid points, on the 3 x 4 axes above

def test_check_points_are_the_centres_of_the_grid_cells():
    points = check_points(SLEWS, LOADS)
    assert [(point.i, point.j) for point in points] == [(i, j) for i in range(2) for j in range(3)]
    assert {point.off for point in points} == {"both"}
    # the last grid cell, in both axes
    assert (points[-1].slew, points[-1].load) == pytest.approx((0.55, 0.15), rel=1e-12)


@pytest.mark.parametrize("slews, loads", [((0.1,), LOADS), (SLEWS, (0.01,)), ((), ())])
def test_check_points_of_an_axis_without_an_interval_fail(slews, loads):
    with pytest.raises(CharacterisationError, match="leave no point between"):
        check_points(slews, loads)


def test_boundary_lines_are_the_intervals_along_the_first_and_last_grid_lines():
    assert boundary_lines(SLEWS, LOADS) == [
        ("load", 0, 0), ("load", 0, 1), ("load", 0, 2), ("load", 2, 0), ("load", 2, 1), ("load", 2, 2),
        ("slew", 0, 0), ("slew", 1, 0), ("slew", 0, 3), ("slew", 1, 3)]


def test_the_middle_of_the_last_boundary_intervals():
    assert line_point(SLEWS, LOADS, "load", 2, 2, 0.5) == CheckPoint(1.0, 0.05 + 0.5 * 0.2, "load", 2, 2, 0.5)
    assert line_point(SLEWS, LOADS, "slew", 1, 3, 0.5) == CheckPoint(0.1 + 0.5 * 0.9, 0.25, "slew", 1, 3, 0.5)


# 2x^2 + 0.3 in ns along the loads, flat along the slews: the quadratic through any three grid
# values is the curve itself, and an interval of width h misses its middle by 2 h^2 / 4 ns
BENDS = [[2.0 * load * load + 0.3 for load in LOADS] for _ in SLEWS]


def test_bend_share_of_a_parabola_in_the_last_interval():
    # 2 x 0.2^2 / 4 = 20 ps at the middle of 0.05 to 0.25 pF, against 5% of the linear middle 0.365 ns
    assert bend_share(SLEWS, LOADS, BENDS, ("load", 2, 2)) == pytest.approx(20.0 / (0.05 * 365.0), rel=1e-9)
    assert bend_share(SLEWS, LOADS, BENDS, ("slew", 1, 3)) == pytest.approx(0.0, abs=1e-9)


def test_bend_share_of_a_two_point_axis_is_infinite():
    assert bend_share((0.01, 1.0), LOADS, [row for row in BENDS[:2]], ("slew", 0, 0)) == float("inf")


def test_bend_share_off_the_grid_in_no_known_axis_fails():
    with pytest.raises(CharacterisationError, match="'both'"):
        bend_share(SLEWS, LOADS, BENDS, ("both", 1, 2))


def test_screened_lines_keep_the_intervals_that_bend_from_half_the_bound():
    # the last load interval's bend is 1.10 of its bound, the first two far less; no slew interval bends
    assert bend_share(SLEWS, LOADS, BENDS, ("load", 2, 1)) < 0.5 < bend_share(SLEWS, LOADS, BENDS, ("load", 2, 2))
    assert screened_lines(SLEWS, LOADS, [BENDS]) == [("load", 0, 2), ("load", 2, 2)]


@pytest.mark.parametrize("scale, kept", [(0.5001, True), (0.4999, False)])
def test_screened_lines_from_just_under_or_over_half_the_bound(scale, kept):
    # the bend scaled so that the last load interval lies just over or under half the bound
    share = bend_share(SLEWS, LOADS, BENDS, ("load", 2, 2))
    offset = 0.3 + (0.05 ** 2 + 0.25 ** 2)      # the linear middle, which stays put when only the bend is scaled
    table = [[(2.0 * load * load + 0.3 - offset) * scale / share + offset for load in LOADS] for _ in SLEWS]
    assert (("load", 2, 2) in screened_lines(SLEWS, LOADS, [table])) is kept


@pytest.mark.parametrize("order", [0, 1])
def test_screened_lines_take_the_largest_bend_over_the_tables(order):
    flat = [[0.3 + load for load in LOADS] for _ in SLEWS]
    tables = [flat, BENDS] if order == 0 else [BENDS, flat]
    assert screened_lines(SLEWS, LOADS, tables) == [("load", 0, 2), ("load", 2, 2)]


# where a miss adds a point

# bends along the slews only (quadratic in slew, linear in load), and its transpose in shape
BENDS_IN_SLEW = np.array([[slew * slew * 10 + load for load in LOADS] for slew in SLEWS])
BENDS_IN_LOAD = np.array([[slew + load * load * 100 for load in LOADS] for slew in SLEWS])


def test_a_miss_along_a_grid_slew_splits_its_load_interval():
    miss = CheckPoint(1.0, 0.05 + 0.2 / 3, "load", 2, 2)
    assert split_intervals(SLEWS, LOADS, [(miss, BENDS_IN_SLEW)]) == (
        {}, {0.15: "interpolation between loads missed along a grid slew"})


def test_a_miss_along_a_grid_load_splits_its_slew_interval():
    miss = CheckPoint(0.4, 0.25, "slew", 1, 3)
    assert split_intervals(SLEWS, LOADS, [(miss, BENDS_IN_LOAD)]) == (
        {0.55: "interpolation between input slews missed along a grid load"}, {})


@pytest.mark.parametrize("values, expected", [
    (BENDS_IN_SLEW, ({0.55: "interpolation between input slews missed at the centre of a grid cell"}, {})),
    (BENDS_IN_LOAD, ({}, {0.15: "interpolation between loads missed at the centre of a grid cell"})),
])
def test_a_miss_at_a_centre_splits_the_axis_that_bends_more(values, expected):
    # the centre of the last grid cell
    miss = CheckPoint(0.55, 0.15, "both", 1, 2)
    assert split_intervals(SLEWS, LOADS, [(miss, values)]) == expected


def test_two_misses_in_one_interval_add_one_point_with_the_first_reason():
    misses = [(CheckPoint(0.55, 0.15, "both", 1, 2), BENDS_IN_LOAD),
              (CheckPoint(1.0, 0.05 + 0.2 / 3, "load", 2, 2), BENDS_IN_LOAD)]
    assert split_intervals(SLEWS, LOADS, misses) == (
        {}, {0.15: "interpolation between loads missed at the centre of a grid cell"})


def test_a_check_point_off_the_grid_in_no_known_axis_fails():
    with pytest.raises(CharacterisationError, match="'index_3'"):
        split_intervals(SLEWS, LOADS, [(CheckPoint(0.55, 0.15, "index_3", 1, 2), BENDS_IN_LOAD)])


def test_a_centre_miss_on_a_table_that_bends_equally_splits_the_slews():
    flat = np.array([[slew + load for load in LOADS] for slew in SLEWS])
    assert split_intervals(SLEWS, LOADS, [(CheckPoint(0.55, 0.15, "both", 1, 2), flat)]) == (
        {0.55: "interpolation between input slews missed at the centre of a grid cell"}, {})


# the search for an interval's peak along a grid line

def skewed(fraction, height=1.1, peak=0.3):
    """A share that is zero at both grid points and peaks at `peak`: v (1 - v) exp(-k v), a bend that
    fades along the interval. Peaked at 0.31 with a height of 1.003 it lies 0.836 at the middle
    and 0.9997 at a third, near the extracted clkinv_8 cell_fall along 1.5 ns (0.843, 1.0000)."""
    k = (1 - 2 * peak) / (peak * (1 - peak))

    def shape(v):
        return v * (1 - v) * math.exp(-k * v)

    return height * shape(fraction) / shape(peak)


def run_search(shares_of_line):
    """peak_points on the 3 x 4 axes, from the centres (each far past the bound) and the middles of
    the boundary intervals, with a share given per line (0.1 on every other line), keeping the
    batches measured."""
    sampled = check_points(SLEWS, LOADS) + [line_point(SLEWS, LOADS, *line, 0.5)
                                            for line in boundary_lines(SLEWS, LOADS)]
    batches = []

    def share(point):
        return shares_of_line.get(point.line, lambda fraction: 0.1)(point.fraction) if point.off != "both" else 9.0

    return peak_points(SLEWS, LOADS, sampled, share, batches.append), batches, share


LAST_LOADS = ("load", 2, 2)     # the last load interval along the last grid slew


def test_the_search_finds_a_peak_that_the_middle_misses_in_the_last_interval():
    # shaped like the extracted clkinv_8 cell_fall along 1.5 ns: the middle and a third pass, the peak does not
    def line(fraction):
        return skewed(fraction, height=1.003, peak=0.31)

    assert 0.8 < line(1 / 2) < line(1 / 3) < 1.0 < line(0.31)
    added, batches, share = run_search({LAST_LOADS: line})
    assert {point.line for point in added} == {LAST_LOADS}
    # two points a round; the third round's 0.3125 misses, so the fourth tries nothing
    assert [len(batch) for batch in batches] == [2, 2, 2, 0]
    best = max(added, key=share)
    assert abs(best.fraction - 0.31) <= 1 / 64 and share(best) > 1.0
    assert best.slew == 1.0 and best.load == pytest.approx(0.05 + best.fraction * 0.2, rel=1e-12)


@pytest.mark.parametrize("peak", [0.35, 0.65])
def test_the_search_follows_the_peak_to_either_side(peak):
    added, _, share = run_search({LAST_LOADS: lambda fraction: skewed(fraction, height=0.95, peak=peak)})
    assert abs(max(added, key=share).fraction - peak) <= 1 / 64


def test_the_search_stops_on_a_line_once_a_point_misses():
    added, batches, _ = run_search({LAST_LOADS: lambda fraction: skewed(fraction, height=2.0, peak=0.3)})
    # the middle already misses, so nothing is searched
    assert added == [] and all(batch == [] for batch in batches)


def test_a_slew_interval_along_a_grid_load_is_searched_at_its_grid_load():
    line = ("slew", 1, 3)       # the last slew interval along the last grid load
    added, _, _ = run_search({line: lambda fraction: skewed(fraction, height=0.95, peak=0.35)})
    assert added and all(point.load == 0.25 and 0.1 < point.slew < 1.0 for point in added)


@pytest.mark.parametrize("middle, searched", [(0.8001, True), (0.7999, False)])
def test_an_interval_is_searched_from_four_fifths_of_the_bound(middle, searched):
    # scaled so that the middle lies just over or just under 0.8 of the bound; centres never start a search
    height = middle / skewed(0.5, height=1.0)
    added, _, _ = run_search({LAST_LOADS: lambda fraction: skewed(fraction, height=height)})
    assert bool(added) is searched


def test_a_line_point_off_the_grid_in_no_known_axis_fails():
    with pytest.raises(CharacterisationError, match="'both'"):
        line_point(SLEWS, LOADS, "both", 1, 2, 0.5)


@pytest.mark.parametrize("low, high, second", [
    (0.90, 0.95, [0.625, 0.875]),     # the worse side is searched next, in either order
    (0.95, 0.90, [0.125, 0.375]),
    (0.90, 0.90, [0.125, 0.375]),     # a tie keeps the lower fraction
])
def test_the_second_round_searches_around_the_worse_first_point(low, high, second):
    shares = {0.5: 0.85, 0.25: low, 0.75: high}
    _, batches, _ = run_search({LAST_LOADS: lambda fraction: shares.get(fraction, 0.0)})
    assert [point.fraction for point in batches[0]] == [0.25, 0.75]
    assert [point.fraction for point in batches[1]] == second
