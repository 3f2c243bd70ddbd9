"""Interval check of NLDM tables: predicted error between grid points, and where to add points."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

import numpy

from .tables import Table, TableError, interval_centres, locate, lookup, rounded

# Sign-off's arcs check holds each table to 5% or 2 ps of ngspice, whichever is larger. We
# refine at 0.8 of that so that a table passes with some room on a fresh simulation.
BOUND_SHARE = 0.05
BOUND_PS = 2.0
TRIGGER = 0.8
MAX_ROUNDS = 4
MAX_AXIS_POINTS = 20

# Second differences of a straight table are float noise, not curvature.
NOISE_PS = 1e-6

# A centre whose predicted error is mostly along one axis gets a midpoint on that axis only.
AXIS_SHARE = 0.25


class IntervalError(Exception):
    pass


def bound_ps(reference: float) -> float:
    """Allowed difference from ngspice at a value of ngspice."""
    if not numpy.isfinite(reference):
        raise IntervalError(f"reference value {reference} is not a number")
    return max(BOUND_SHARE * abs(reference), BOUND_PS)


def error_ratio(table_ps: float, ngspice_ps: float) -> float:
    """Difference from ngspice as a share of the bound; 1 is exactly on it."""
    if not numpy.isfinite(table_ps):
        raise IntervalError(f"table value {table_ps} is not a number")
    return abs(table_ps - ngspice_ps) / bound_ps(ngspice_ps)


def _curvature(axis: Sequence[float], values: numpy.ndarray) -> numpy.ndarray:
    """Second derivative along the first dimension at each node, from second differences.

    End nodes take the value of their inner neighbour, and an axis of two points has none.
    """
    axis = numpy.asarray(axis, dtype=float)
    result = numpy.zeros_like(values, dtype=float)
    if len(axis) < 3:
        return result
    steps = numpy.diff(axis)
    slopes = numpy.diff(values, axis=0) / steps[:, None]
    inner = 2.0 * numpy.diff(slopes, axis=0) / (steps[:-1] + steps[1:])[:, None]
    result[1:-1] = inner
    result[0] = inner[0]
    result[-1] = inner[-1]
    return result


@dataclass(frozen=True)
class Interval:
    """One cell of a table between two slew and two load points."""
    row: int
    column: int
    slew: float
    load: float
    slew_part_ps: float
    load_part_ps: float
    predicted_ratio: float

    @property
    def predicted_ps(self) -> float:
        return self.slew_part_ps + self.load_part_ps


def predict(table: Table) -> list[Interval]:
    """Predicted bilinear error at the centre of every interval, slew-major.

    Linear interpolation misses a smooth curve by h*h/8 times its second derivative at the centre
    of an interval of width h. Bilinear interpolation is exact in the cross term, so the two axes
    add. We take the larger curvature of the interval's two ends on each axis.
    """
    values = numpy.asarray(table.values, dtype=float)
    along_slew = numpy.abs(_curvature(table.index_1, values))
    along_load = numpy.abs(_curvature(table.index_2, values.T)).T
    intervals = []
    centres = iter(interval_centres(table))
    for row, (slew_low, slew_high) in enumerate(zip(table.index_1, table.index_1[1:])):
        for column, (load_low, load_high) in enumerate(zip(table.index_2, table.index_2[1:])):
            slew_curve = along_slew[row:row + 2, column:column + 2].max()
            load_curve = along_load[row:row + 2, column:column + 2].max()
            slew_part = (slew_high - slew_low) ** 2 / 8.0 * slew_curve
            load_part = (load_high - load_low) ** 2 / 8.0 * load_curve
            slew_part = slew_part if slew_part > NOISE_PS else 0.0
            load_part = load_part if load_part > NOISE_PS else 0.0
            slew, load = next(centres)
            expected = lookup(table, slew, load)
            intervals.append(Interval(row, column, slew, load, float(slew_part), float(load_part),
                                      float((slew_part + load_part) / bound_ps(expected))))
    return intervals


def centres_to_check(table: Table) -> list[Interval]:
    """The worst predicted interval, and the worst predicted one in the last interval of each axis."""
    intervals = predict(table)
    last_row = len(table.index_1) - 2
    last_column = len(table.index_2) - 2

    def worst(candidates):
        # ties go to the first interval in slew-major order
        return max(candidates, key=lambda interval: interval.predicted_ratio)

    chosen = [worst(intervals),
              worst([i for i in intervals if i.row == last_row]),
              worst([i for i in intervals if i.column == last_column])]
    unique = []
    for interval in chosen:
        if interval not in unique:
            unique.append(interval)
    return unique


def midpoints(table: Table, slew: float, load: float) -> tuple[float | None, float | None]:
    """Midpoints to add for a centre that missed: on the axis that carries the predicted error.

    Where neither axis carries at least a quarter of the prediction on its own, or the prediction
    is zero, both axes get one. A coordinate that already lies on the grid gets none.
    """
    on_slew = slew in table.index_1
    on_load = load in table.index_2
    if on_slew and on_load:
        raise IntervalError(f"slew {slew:g} ps load {load:g} fF is a grid point, not a centre")

    slew_interval = _enclosing(table.index_1, slew, "slew")
    load_interval = _enclosing(table.index_2, load, "load")
    cell = next(interval for interval in predict(table)
                if interval.row == slew_interval and interval.column == load_interval)
    total = cell.predicted_ps
    add_slew = not on_slew and (total <= 0 or cell.slew_part_ps >= AXIS_SHARE * total)
    add_load = not on_load and (total <= 0 or cell.load_part_ps >= AXIS_SHARE * total)
    if not (add_slew or add_load):
        add_slew, add_load = not on_slew, not on_load

    low, high = table.index_1[slew_interval], table.index_1[slew_interval + 1]
    new_slew = rounded((low + high) / 2) if add_slew else None
    low, high = table.index_2[load_interval], table.index_2[load_interval + 1]
    new_load = rounded((low + high) / 2) if add_load else None
    return new_slew, new_load


def _enclosing(axis: tuple[float, ...], value: float, name: str) -> int:
    try:
        return locate(axis, name, value)[0]
    except TableError as error:
        raise IntervalError(str(error)) from None
