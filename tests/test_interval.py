import numpy
import pytest

from oswirepath.cells import interval
from oswirepath.cells.interval import IntervalError, bound_ps, centres_to_check, error_ratio, midpoints, predict
from oswirepath.cells.tables import Table, lookup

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



@pytest.mark.parametrize("heights, worst", [((50.0, 20.0), (2, 1)), ((20.0, 50.0), (1, 2))])
def test_worst_centre_follows_the_larger_kink_in_either_order(heights, worst):
    # kinks at two inner grid points; the larger one sets the worst interval
    def function(slew, load):
        value = 10 + slew / 10 + load
        if (slew, load) == (SLEWS[2], LOADS[1]):
            value += heights[0]
        if (slew, load) == (SLEWS[1], LOADS[2]):
            value += heights[1]
        return value

    first = centres_to_check(table_of(function))[0]
    kink = (2, 1) if worst == (2, 1) else (1, 2)
    assert first.row in (kink[0] - 1, kink[0]) and first.column in (kink[1] - 1, kink[1])


@pytest.mark.parametrize("load_curve, axes", [(0.01354, (True, False)), (0.01506, (True, True))])
def test_axis_share_just_either_side_of_a_quarter(load_curve, axes):
    # centre of 160-320 ps by 5.76-23.04 fF: the slew part is 160 * 160 / 8 * 0.002 = 6.4 ps and
    # the load part 17.28 * 17.28 / 8 * 4 * load_curve, 2.02 or 2.25 ps, a share of 0.24 or 0.26
    table = table_of(lambda s, l: 0.001 * s * s + 2 * load_curve * l * l + s + l)
    cell = next(c for c in predict(table) if (c.row, c.column) == (3, 2))
    share = cell.load_part_ps / cell.predicted_ps
    assert (share < interval.AXIS_SHARE) == (axes == (True, False))
    slew, load = midpoints(table, 240.0, 14.4)
    assert (slew is not None, load is not None) == axes


@pytest.mark.parametrize("curve, counted", [(0.9e-6, False), (1.1e-6, True)])
def test_noise_floor_of_the_prediction(curve, counted):
    # a load curvature whose part at the 0.36-1.44 fF centre is just under or over 1e-6 ps
    second = curve * 8 / (1.44 - 0.36) ** 2
    table = table_of(lambda s, l: s + l + second / 2 * l * l)
    cell = next(c for c in predict(table) if (c.row, c.column) == (0, 0))
    assert (cell.load_part_ps > 0) == counted
