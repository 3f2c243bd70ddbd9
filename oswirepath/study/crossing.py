"""The boundary in a key's bench rows: the first length at which the wire delay reaches the gate
delay."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from .boundary import EDGES, LENGTHS_UM, NUMERIC_RUN_COLUMNS, RUN_COLUMNS, BoundaryError

INSIDE, ABOVE, BELOW = "inside", "above", "below"


def numbers(frame: pd.DataFrame, columns, where) -> None:
    """Each column as finite numbers, in place; an empty or garbled entry fails."""
    for column in columns:
        values = pd.to_numeric(frame[column], errors="coerce")
        if values.isna().any() or not values.map(math.isfinite).all():
            raise BoundaryError(f"{where}: garbled or missing {column}")
        frame[column] = values


def read_run(path: Path, lengths=LENGTHS_UM) -> pd.DataFrame:
    """One key's bench rows at exactly the given lengths; a missing file, a missing or garbled
    figure, a length missing or not asked for, or a length without both driver edges fails."""
    try:
        frame = pd.read_csv(path, keep_default_na=False, dtype={"when": str})
    except (OSError, pd.errors.EmptyDataError, pd.errors.ParserError) as error:
        raise BoundaryError(f"{path}: cannot be read ({error}); run make boundary") from None
    if tuple(frame.columns) != RUN_COLUMNS or frame.empty:
        raise BoundaryError(f"{path}: columns are not {', '.join(RUN_COLUMNS)}, or no rows")
    numbers(frame, NUMERIC_RUN_COLUMNS, path)
    if frame["key"].nunique() != 1:
        raise BoundaryError(f"{path}: rows of {frame['key'].nunique()} keys")
    if not frame["driver_edge"].isin(EDGES).all():
        raise BoundaryError(f"{path}: a driver edge is neither rise nor fall")

    # lengths are written to six digits
    found = sorted({float(f"{length:.6g}") for length in frame["length_um"]})
    meant = sorted({float(f"{length:.6g}") for length in lengths})
    if found != meant:
        lacking = [f"{length:g}" for length in meant if length not in found]
        extra = [f"{length:g}" for length in found if length not in meant]
        raise BoundaryError(f"{path}: {len(found)} lengths for {len(meant)}"
                            + (f"; lacking {', '.join(lacking)} um" if lacking else "")
                            + (f"; not asked for {', '.join(extra)} um" if extra else ""))
    mean_delays(frame, str(path))
    return frame


def mean_delays(frame: pd.DataFrame, where: str) -> pd.DataFrame:
    """Gate and wire delay at each length, the mean of the two driver edges."""
    counts = frame.groupby("length_um")["driver_edge"].apply(lambda edges: tuple(sorted(edges)))
    wrong = [f"{length:g} um" for length, edges in counts.items() if edges != tuple(sorted(EDGES))]
    if wrong:
        raise BoundaryError(f"{where}: not exactly one rise and one fall at {', '.join(wrong)}")
    means = frame.groupby("length_um")[["gate_ps", "wire_ps"]].mean().reset_index()
    if len(means) < 2:
        raise BoundaryError(f"{where}: {len(means)} lengths, need two or more")
    return means.sort_values("length_um").reset_index(drop=True)


# the crossing

@dataclass(frozen=True)
class Crossing:
    place: str
    length_um: float | None
    shortest: tuple[float, float, float]
    longest: tuple[float, float, float]


def find_crossing(lengths, gate, wire, where: str = "crossing") -> Crossing:
    """The first length at which the wire delay reaches the gate delay from below, interpolated in
    log length between the two bench lengths that bracket it."""
    lengths = [float(value) for value in lengths]
    gate = [float(value) for value in gate]
    wire = [float(value) for value in wire]
    if not (len(lengths) == len(gate) == len(wire)) or len(lengths) < 2:
        raise BoundaryError(f"{where}: {len(lengths)} lengths, {len(gate)} gate and {len(wire)} wire delays")
    if not all(math.isfinite(value) for value in lengths + gate + wire):
        raise BoundaryError(f"{where}: a length or delay is missing or not finite")
    if lengths[0] <= 0 or any(later <= earlier for earlier, later in zip(lengths, lengths[1:])):
        raise BoundaryError(f"{where}: lengths are not positive and rising")

    shortest = (lengths[0], gate[0], wire[0])
    longest = (lengths[-1], gate[-1], wire[-1])
    gaps = [w - g for g, w in zip(gate, wire)]
    if gaps[0] >= 0:
        return Crossing(BELOW, None, shortest, longest)
    for index in range(len(gaps) - 1):
        if gaps[index] < 0 <= gaps[index + 1]:
            low, high = math.log(lengths[index]), math.log(lengths[index + 1])
            return Crossing(INSIDE, math.exp(low + crossing_share(gate[index:index + 2], wire[index:index + 2])
                                             * (high - low)), shortest, longest)
    return Crossing(ABOVE, None, shortest, longest)


def crossing_share(gate, wire) -> float:
    """Where in one interval of log length the wire delay reaches the gate delay.

    The log of their ratio is straight in log length for a wire delay that grows as a power of
    length against a steady gate delay, where a straight gap would put the crossing up to 8% short
    over our length step for a wire delay that grows as the square. A delay at the lower end that is
    not positive leaves no log, and there the gap itself is taken.
    """
    if min(gate) > 0 and min(wire) > 0:
        before, after = math.log(wire[0] / gate[0]), math.log(wire[1] / gate[1])
    else:
        before, after = wire[0] - gate[0], wire[1] - gate[1]
    return -before / (after - before)
