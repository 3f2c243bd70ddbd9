import numpy
import pytest

from oswirepath import interval
from oswirepath.interval import IntervalError, bound_ps, centres_to_check, error_ratio, midpoints, predict
from oswirepath.tables import Table, lookup

SLEWS = (5.0, 20.0, 60.0, 160.0, 320.0)
LOADS = (0.36, 1.44, 5.76, 23.04)


def quadratic(slew, load):
    return 0.002 * slew * slew + 0.3 * load * load + slew * load / 7 + 3 * slew + 1


def table_of(function, slews=SLEWS, loads=LOADS):
    return Table(slews, loads, numpy.array([[function(s, l) for l in loads] for s in slews]))


# bound

@pytest.mark.parametrize("ngspice, table, ratio", [
    (100.0, 104.0, 0.8), (100.0, 96.0, 0.8), (100.0, 105.0, 1.0),
    (10.0, 11.6, 0.8), (10.0, 8.4, 0.8), (40.0, 42.0, 1.0),
])
def test_error_ratio_by_hand(ngspice, table, ratio):
    assert error_ratio(table, ngspice) == pytest.approx(ratio)


def test_bound_takes_the_larger_of_share_and_floor():
    assert bound_ps(20.0) == 2.0
    assert bound_ps(80.0) == pytest.approx(4.0)
    assert bound_ps(-80.0) == pytest.approx(4.0)


@pytest.mark.parametrize("table, ngspice", [(float("nan"), 10.0), (10.0, float("inf"))])
def test_error_ratio_of_garbage_fails(table, ngspice):
    with pytest.raises(IntervalError):
        error_ratio(table, ngspice)


# prediction

def test_corners_of_every_interval_differ():
    values = table_of(quadratic).values
    for row in range(len(SLEWS) - 1):
        for column in range(len(LOADS) - 1):
            assert len(set(values[row:row + 2, column:column + 2].ravel())) == 4


def test_prediction_is_exact_on_a_quadratic():
    # Second differences of a quadratic are exact on any grid, and bilinear interpolation
    # misses it at a centre by exactly h*h/8 times the curvature on each axis.
    table = table_of(quadratic)
    for cell in predict(table):
        actual = lookup(table, cell.slew, cell.load) - quadratic(cell.slew, cell.load)
        assert cell.predicted_ps == pytest.approx(actual, rel=1e-9)
        assert cell.slew_part_ps == pytest.approx(
            0.002 * (SLEWS[cell.row + 1] - SLEWS[cell.row]) ** 2 / 4, rel=1e-9)
        assert cell.load_part_ps == pytest.approx(
            0.3 * (LOADS[cell.column + 1] - LOADS[cell.column]) ** 2 / 4, rel=1e-9)


def test_bilinear_surface_predicts_nothing():
    table = table_of(lambda s, l: 2 * s + 3 * l + s * l / 5 + 1)
    assert all(cell.predicted_ps == pytest.approx(0.0, abs=1e-9) for cell in predict(table))


def test_two_point_axis_has_no_curvature():
    table = table_of(quadratic, slews=(5.0, 20.0))
    assert all(cell.slew_part_ps == 0.0 for cell in predict(table))
    assert any(cell.load_part_ps > 0.0 for cell in predict(table))


# which centres are simulated

def bump(row, column, height=50.0):
    """A surface that is flat but for a kink at one inner grid point."""
    def function(slew, load):
        value = 10 + slew / 10 + load
        if (slew, load) == (SLEWS[row], LOADS[column]):
            value += height
        return value
    return function


def test_centres_are_worst_and_last_intervals():
    table = table_of(bump(2, 1))
    chosen = [(cell.row, cell.column) for cell in centres_to_check(table)]
    last_row, last_column = len(SLEWS) - 2, len(LOADS) - 2

    assert len(chosen) == len(set(chosen)) == 3
    worst = max(predict(table), key=lambda cell: cell.predicted_ratio)
    assert chosen[0] == (worst.row, worst.column)
    assert chosen[0][0] in (1, 2) and chosen[0][1] in (0, 1)
    assert chosen[1][0] == last_row
    assert chosen[2][1] == last_column


def test_centre_in_the_last_interval_is_not_repeated():
    table = table_of(bump(len(SLEWS) - 1, len(LOADS) - 1))
    chosen = [(cell.row, cell.column) for cell in centres_to_check(table)]
    assert chosen == [(len(SLEWS) - 2, len(LOADS) - 2)]


def test_centres_lie_off_the_grid_in_both_axes():
    for cell in centres_to_check(table_of(quadratic)):
        assert cell.slew not in SLEWS and cell.load not in LOADS


# midpoints

def test_midpoint_on_the_slew_axis_only():
    table = table_of(lambda s, l: 0.01 * s * s + l + 1)
    assert midpoints(table, 240.0, 3.6) == (240.0, None)


def test_midpoint_on_the_load_axis_only():
    table = table_of(lambda s, l: s + 2 * l * l + 1)
    assert midpoints(table, 240.0, 3.6) == (None, 3.6)


def test_midpoints_on_both_axes_when_neither_dominates():
    table = table_of(quadratic)
    assert midpoints(table, 40.0, 3.6) == (40.0, 3.6)


def test_flat_prediction_adds_both_midpoints():
    table = table_of(lambda s, l: s + l + 1)
    assert midpoints(table, 12.5, 0.9) == (12.5, 0.9)


def test_point_on_a_slew_row_gets_a_load_midpoint():
    table = table_of(lambda s, l: 0.01 * s * s + l + 1)
    assert midpoints(table, 60.0, 3.6) == (None, 3.6)


def test_grid_point_is_not_a_centre():
    with pytest.raises(IntervalError):
        midpoints(table_of(quadratic), 60.0, 5.76)


def test_point_outside_the_table_fails():
    with pytest.raises(IntervalError):
        midpoints(table_of(quadratic), 400.0, 3.6)

