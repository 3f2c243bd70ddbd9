"""Index grids and bilinear lookup of NLDM tables."""

from __future__ import annotations

import bisect
from dataclasses import dataclass
from typing import Sequence

import numpy

from .kit import PATH_CELLS


class TableError(Exception):
    pass


# 1920 ps splits the last interval, where FAx1 L and SL, AOI22xp33 L and SL and MAJIxp5 SL
# missed between points in their first check.
SLEW_AXIS_PS = (5, 10, 20, 40, 60, 80, 120, 160, 240, 320, 640, 1280, 1920, 2560)

# Every load axis starts at 0.18 fF, under the smallest input pin (NAND2xp33, 0.33 fF), because a
# driver into that pin over metal 1 sees little else; then 0.36 fF and the kit's points.
LOAD_FLOOR_FF = 0.18
LOAD_SECOND_FF = 0.36
LOAD_CEILING_FF = 46.08
BUFX8_LIGHT_LOADS_FF = (0.18, 0.36, 0.72, 1.44, 2.88)


def rounded(value: float) -> float:
    return float(f"{float(value):.6g}")


def _check_axis(name: str, points: Sequence[float], least: int = 1) -> tuple[float, ...]:
    points = tuple(float(point) for point in points)
    if len(points) < least:
        raise TableError(f"{name} axis has {len(points)} points, needs at least {least}")
    for point in points:
        if not numpy.isfinite(point):
            raise TableError(f"{name} axis holds {point}")
    for lower, upper in zip(points, points[1:]):
        if not upper > lower:
            raise TableError(f"{name} axis is not strictly increasing at {lower}, {upper}")
    return points


def starting_grid(kit_slews: Sequence[float], kit_loads: Sequence[float],
                  base: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Our slew and load axes for one cell, grown from the kit's grid of the same cell."""
    if base not in PATH_CELLS:
        raise TableError(f"no starting grid for base cell {base!r}")
    kit_slews = _check_axis(f"{base} kit slew", [rounded(slew) for slew in kit_slews])
    kit_loads = _check_axis(f"{base} kit load", [rounded(load) for load in kit_loads])

    # slews
    slews = tuple(float(slew) for slew in SLEW_AXIS_PS)
    missing = [slew for slew in kit_slews if slew not in slews]
    if missing:
        raise TableError(f"{base} kit slews {missing} ps are not on our slew axis")

    # loads
    if base == "BUFx8":
        loads = BUFX8_LIGHT_LOADS_FF + kit_loads
    else:
        loads = kit_loads if kit_loads[0] == LOAD_SECOND_FF else (LOAD_SECOND_FF,) + kit_loads
        loads = (LOAD_FLOOR_FF,) + loads
        while loads[-1] < LOAD_CEILING_FF:
            loads += (rounded(2 * loads[-1]),)
        if loads[-1] > LOAD_CEILING_FF and kit_loads[-1] < LOAD_CEILING_FF:
            raise TableError(f"{base} kit loads end at {kit_loads[-1]} fF, "
                             f"which does not double onto {LOAD_CEILING_FF} fF")

    return _check_axis(f"{base} slew", slews), _check_axis(f"{base} load", loads)


@dataclass(frozen=True, eq=False)
class Table:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: numpy.ndarray

    def __post_init__(self):
        index_1 = _check_axis("index_1 (slew)", self.index_1, least=2)
        index_2 = _check_axis("index_2 (load)", self.index_2, least=2)
        values = numpy.array(self.values, dtype=float)
        if values.shape != (len(index_1), len(index_2)):
            raise TableError(f"values have shape {values.shape}, "
                             f"axes need ({len(index_1)}, {len(index_2)})")
        if not numpy.isfinite(values).all():
            row, column = numpy.argwhere(~numpy.isfinite(values))[0]
            raise TableError(f"value at slew {index_1[row]}, load {index_2[column]} "
                             f"is {values[row, column]}")
        values.setflags(write=False)
        object.__setattr__(self, "index_1", index_1)
        object.__setattr__(self, "index_2", index_2)
        object.__setattr__(self, "values", values)


def locate(axis: tuple[float, ...], name: str, value: float) -> tuple[int, float]:
    """Lower index of the interval that holds the value, and the fraction along it."""
    if not (axis[0] <= value <= axis[-1]):
        raise TableError(f"{name} {value} is outside the table ({axis[0]} to {axis[-1]})")

    # A point on an interior index takes the interval above it and one on the
    # last index the interval below it, as OpenSTA's axis search does.
    lower = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
    fraction = (value - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, fraction


def lookup(table: Table, slew: float, load: float) -> float:
    """Bilinear value at one point inside the table; we never extrapolate."""
    row, along_slew = locate(table.index_1, "slew", float(slew))
    column, along_load = locate(table.index_2, "load", float(load))
    values = table.values
    return float((1 - along_slew) * (1 - along_load) * values[row, column]
                 + along_slew * (1 - along_load) * values[row + 1, column]
                 + along_slew * along_load * values[row + 1, column + 1]
                 + (1 - along_slew) * along_load * values[row, column + 1])


def interval_centres(table: Table) -> list[tuple[float, float]]:
    """Centre (slew, load) of every interval, slew-major."""
    # Centres are rounded like the grid because a centre that misses becomes a new index point.
    return [(rounded((slew_low + slew_high) / 2), rounded((load_low + load_high) / 2))
            for slew_low, slew_high in zip(table.index_1, table.index_1[1:])
            for load_low, load_high in zip(table.index_2, table.index_2[1:])]
