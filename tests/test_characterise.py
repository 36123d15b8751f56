import pytest

from pincouple import cells
from pincouple.timing.arcrun import (
    Candidate,
    CharacterisationError,
    candidates,
    error_figures,
    five_points,
    interpolate,
    midpoint_error,
    slowest,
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
