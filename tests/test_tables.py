import numpy
import pytest

from oswirepath.cells.tables import (SLEW_AXIS_PS, Table, TableError, interval_centres, lookup,
                               starting_grid)

SLEWS = (5.0, 20.0, 60.0, 160.0)
LOADS = (0.36, 1.44, 5.76, 23.04)


def surface(slew, load):
    return slew * slew + 3 * load + slew * load / 7 + 1


@pytest.fixture
def table():
    values = [[surface(slew, load) for load in LOADS] for slew in SLEWS]
    return Table(SLEWS, LOADS, numpy.array(values))


def by_hand(slew, load, slew_pair, load_pair):
    slew_low, slew_high = slew_pair
    load_low, load_high = load_pair
    along_slew = (slew - slew_low) / (slew_high - slew_low)
    along_load = (load - load_low) / (load_high - load_low)
    return ((1 - along_slew) * (1 - along_load) * surface(slew_low, load_low)
            + along_slew * (1 - along_load) * surface(slew_high, load_low)
            + along_slew * along_load * surface(slew_high, load_high)
            + (1 - along_slew) * along_load * surface(slew_low, load_high))


# lookup

def test_corners_of_every_cell_differ(table):
    for row in range(len(SLEWS) - 1):
        for column in range(len(LOADS) - 1):
            corners = table.values[row:row + 2, column:column + 2].ravel()
            assert len(set(corners)) == 4


def test_grid_points_are_exact(table):
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert lookup(table, slew, load) == table.values[row, column]


@pytest.mark.parametrize("slew, load, slew_pair, load_pair", [
    (7.5, 0.9, (5.0, 20.0), (0.36, 1.44)),
    (30.0, 3.0, (20.0, 60.0), (1.44, 5.76)),
    (100.0, 3.0, (60.0, 160.0), (1.44, 5.76)),
    (30.0, 15.0, (20.0, 60.0), (5.76, 23.04)),
    (130.0, 20.0, (60.0, 160.0), (5.76, 23.04)),
])
def test_off_grid_matches_hand_calculation(table, slew, load, slew_pair, load_pair):
    expected = by_hand(slew, load, slew_pair, load_pair)
    assert lookup(table, slew, load) == pytest.approx(expected, rel=1e-12)

    # The surface is not bilinear, so a lookup that fitted it would not match.
    assert abs(expected - surface(slew, load)) > 1e-6 * abs(expected)


def test_interior_point_by_numbers(table):
    # slew 30 is a quarter of the way from 20 to 60, load 3.0 is 1.56/4.32 from 1.44 to 5.76
    along_slew = 0.25
    along_load = 1.56 / 4.32
    expected = ((1 - along_slew) * (1 - along_load) * (400 + 4.32 + 28.8 / 7 + 1)
                + along_slew * (1 - along_load) * (3600 + 4.32 + 86.4 / 7 + 1)
                + along_slew * along_load * (3600 + 17.28 + 345.6 / 7 + 1)
                + (1 - along_slew) * along_load * (400 + 17.28 + 115.2 / 7 + 1))
    assert lookup(table, 30.0, 3.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load, axis", [
    (160.001, 3.0, "slew"),
    (4.999, 3.0, "slew"),
    (30.0, 23.0401, "load"),
    (30.0, 0.3599, "load"),
])
def test_outside_the_table_fails(table, slew, load, axis):
    value = slew if axis == "slew" else load
    with pytest.raises(TableError, match=rf"{axis} {value}"):
        lookup(table, slew, load)


def test_edges_of_the_table_are_inside(table):
    assert lookup(table, 160.0, 23.04) == table.values[-1, -1]
    assert lookup(table, 5.0, 0.36) == table.values[0, 0]


def test_interval_centres(table):
    centres = interval_centres(table)
    assert len(centres) == 9
    assert centres[0] == (12.5, 0.9)
    assert centres[-1] == (110.0, 14.4)


# table checks

def test_nan_fails():
    values = numpy.ones((3, 3))
    values[1, 2] = numpy.nan
    with pytest.raises(TableError, match="slew 2.0, load 3.0 is nan"):
        Table((1.0, 2.0, 3.0), (1.0, 2.0, 3.0), values)


@pytest.mark.parametrize("index_1, index_2", [
    ((1.0, 2.0, 2.0), (1.0, 2.0, 3.0)),
    ((1.0, 3.0, 2.0), (1.0, 2.0, 3.0)),
    ((1.0, 2.0, 3.0), (3.0, 2.0, 1.0)),
])
def test_non_increasing_axis_fails(index_1, index_2):
    with pytest.raises(TableError, match="increasing"):
        Table(index_1, index_2, numpy.ones((3, 3)))


def test_single_point_axis_fails():
    with pytest.raises(TableError, match="at least 2"):
        Table((1.0,), (1.0, 2.0), numpy.ones((1, 2)))


@pytest.mark.parametrize("shape", [(2, 3), (3, 3), (3, 2, 1), (6,)])
def test_wrong_shape_fails(shape):
    with pytest.raises(TableError, match="shape"):
        Table((1.0, 2.0, 3.0), (1.0, 2.0), numpy.ones(shape))


def test_table_values_are_read_only(table):
    with pytest.raises(ValueError):
        table.values[0, 0] = 0.0


# starting grid

KIT_SLEWS = (5, 10, 20, 40, 80, 160, 320)


def test_inverter_grid():
    kit_loads = [0.72 * 2**k for k in range(7)]
    slews, loads = starting_grid(KIT_SLEWS, kit_loads, "INVx1")
    assert (len(slews), len(loads)) == (14, 9)
    assert slews == tuple(float(slew) for slew in SLEW_AXIS_PS)
    assert (slews[0], slews[-1]) == (5.0, 2560.0)
    assert [repr(load) for load in loads] == [
        "0.18", "0.36", "0.72", "1.44", "2.88", "5.76", "11.52", "23.04", "46.08"]


def test_nand_grid():
    kit_loads = [0.36 * 2**k for k in range(7)]
    slews, loads = starting_grid(KIT_SLEWS, kit_loads, "NAND2xp33")
    assert (len(slews), len(loads)) == (14, 9)
    # the first load lies under NAND2xp33's own input pin of 0.33 fF
    assert (loads[0], loads[1], loads[-2], loads[-1]) == (0.18, 0.36, 23.04, 46.08)


def test_buffer_grid():
    kit_loads = [5.76 * 2**k for k in range(7)]
    slews, loads = starting_grid(KIT_SLEWS, kit_loads, "BUFx8")
    assert (len(slews), len(loads)) == (14, 12)
    assert loads[:6] == (0.18, 0.36, 0.72, 1.44, 2.88, 5.76)
    assert loads[-1] == 368.64


def test_grid_rounds_to_kit_digits():
    kit_loads = [0.36 * 2**k * (1 + 3e-13) for k in range(7)]
    _, loads = starting_grid(KIT_SLEWS, kit_loads, "NAND2xp33")
    assert [repr(load) for load in loads] == [
        "0.18", "0.36", "0.72", "1.44", "2.88", "5.76", "11.52", "23.04", "46.08"]


def test_kit_slew_off_our_axis_fails():
    with pytest.raises(TableError, match="7"):
        starting_grid((5, 7, 20, 40, 80, 160, 320), [0.72 * 2**k for k in range(7)], "INVx1")


def test_buffer_kit_loads_below_our_light_loads_fail():
    with pytest.raises(TableError, match="increasing"):
        starting_grid(KIT_SLEWS, [2.88 * 2**k for k in range(7)], "BUFx8")


def test_kit_loads_below_floor_fail():
    with pytest.raises(TableError, match="increasing"):
        starting_grid(KIT_SLEWS, [0.18 * 2**k for k in range(7)], "INVx1")


def test_unsorted_kit_loads_fail():
    with pytest.raises(TableError, match="increasing"):
        starting_grid(KIT_SLEWS, [0.72, 2.88, 1.44, 5.76], "INVx1")


def test_kit_loads_off_the_doubling_fail():
    with pytest.raises(TableError, match="46.08"):
        starting_grid(KIT_SLEWS, [0.5, 1.0, 2.0, 4.0], "INVx1")


def test_empty_kit_axis_fails():
    with pytest.raises(TableError, match="at least 1"):
        starting_grid(KIT_SLEWS, [], "INVx1")


def test_unknown_base_cell_fails():
    with pytest.raises(TableError, match="BUFX8"):
        starting_grid(KIT_SLEWS, [5.76 * 2**k for k in range(7)], "BUFX8")
