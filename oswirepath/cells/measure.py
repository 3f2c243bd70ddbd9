"""Deck figures of one transient and the reading of its measurements."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .arcs import ArcState
from .session import CharacterizeError

# A settled output lies within this share of the swing from its rail.
SETTLE_SHARE = 0.02
MAX_DOUBLINGS = 3
START_PS = 10.0
PINCAP_SLEW_PS = 20.0

# The last time point of a transient can fall just short of its stop time, and a measurement
# there fails as out of interval, so every transient runs a few steps past the settle check.
TRAN_MARGIN_STEPS = 4


def tran_stop_ps(settle_ps: float, step: float) -> float:
    """Stop time of a transient whose settled level is read at settle_ps."""
    return settle_ps + TRAN_MARGIN_STEPS * step


@dataclass(frozen=True)
class Point:
    state: ArcState
    slew: float
    load: float

    def label(self, cell: str) -> str:
        when = self.state.when or "no side inputs"
        return (f"{cell} arc {self.state.pin}->{self.state.output} state {when} "
                f"point slew {self.slew:g} ps load {self.load:g} fF")


MEASURES = ("d1", "t1", "s1", "d2", "t2", "s2", "q1", "q2")

# Pin capacitance figures, each the charge over a part of the swing divided by that part. The
# part is given as shares of the swing counted from the rail that the pin leaves: "delay" ends at
# the delay threshold and "slew" spans the slew thresholds.
FIGURES = {"full": (0.0, 1.0), "delay": (0.0, 0.5), "slew": (0.1, 0.9)}
EDGES = ("rise", "fall")


def charge_names() -> dict[str, tuple[str, str]]:
    """Measurement names of each pin capacitance figure, rising pin then falling pin. The full-swing
    figure takes each half of the transient whole, so it keeps the charge that flows after the ramp."""
    return {figure: ("q1", "q2") if figure == "full" else (f"q{figure}1", f"q{figure}2") for figure in FIGURES}


def pincap_columns() -> list[str]:
    """Columns of the pin run's figures, rise and fall of each."""
    return [f"{edge}_{figure}" for figure in charge_names() for edge in EDGES]


def charge_windows(start_ps: float, second_ps: float, ramp_ps: float) -> dict[str, tuple[str, str]]:
    """From and to times, in ps, of every partial-swing charge of the pin run. The input source is an
    ideal ramp, so the pin crosses each share of its swing at a known time."""
    windows = {}
    for figure, (rising, falling) in charge_names().items():
        if figure == "full":
            continue
        first, last = FIGURES[figure]
        for name, edge_start in ((rising, start_ps), (falling, second_ps)):
            windows[name] = (f"{edge_start + first * ramp_ps:.6g}", f"{edge_start + last * ramp_ps:.6g}")
    return windows


def result_lines(output: str, known, label: str, error=CharacterizeError) -> dict[int, dict[str, float | None]]:
    """The '@ ID name value ...' lines of one round; a failed measurement has no value. A run or a
    name given twice, an unknown word or a value that is not a finite number fails."""
    results: dict[int, dict[str, float | None]] = {}
    for line in output.splitlines():
        if not line.startswith("@ ") or line.split()[:2] == ["@", "end"]:
            continue
        words = line.split()[1:]
        try:
            run_id = int(words[0])
        except (ValueError, IndexError):
            raise error(f"{label}: unparsed result line {line!r}") from None
        if run_id in results:
            raise error(f"{label}: result line for run {run_id} twice, {line!r}")
        values: dict[str, float | None] = {}
        name = None
        for word in words[1:]:
            if word in known:
                if word in values:
                    raise error(f"{label}: {word} twice in {line!r}")
                name = word
                values[name] = None
                continue
            if name is None or values[name] is not None:
                raise error(f"{label}: unparsed result line {line!r}")
            try:
                number = float(word)
            except ValueError:
                raise error(f"{label}: garbled value {word!r} for {name} in {line!r}") from None
            if not math.isfinite(number):
                raise error(f"{label}: garbled value {word!r} for {name} in {line!r}")
            values[name] = number
        results[run_id] = values
    return results


def parse_results(output: str, label: str = "ngspice") -> dict[int, dict[str, float | None]]:
    """The characteriser's result lines."""
    known = set(MEASURES) | {name for pair in charge_names().values() for name in pair}
    return result_lines(output, known, label)


def read_rows(output: str, entries: list[dict], holds: list[float], vdd: float, where: Path) -> list[dict | None]:
    """Table rows of one round in the order of its entries; None where a measurement is missing or
    the output has not settled at its rail."""
    raw = parse_results(output)
    results = []
    for entry, hold in zip(entries, holds, strict=True):
        values = raw.get(entry["id"])
        if values is None:
            raise CharacterizeError(f"no result line for {entry['label']} in the logs of {where}")
        charges = charge_names()
        needed = ["d1", "t1", "s1", "d2", "t2", "s2"]
        if entry["charge"]:
            needed += [name for pair in charges.values() for name in pair]
        if any(values.get(key) is None for key in needed):
            results.append(None)
            continue
        first_rail = vdd if entry["first"] == "rise" else 0.0
        second_rail = vdd if entry["second"] == "rise" else 0.0
        if (abs(values["s1"] - first_rail) > SETTLE_SHARE * vdd
                or abs(values["s2"] - second_rail) > SETTLE_SHARE * vdd):
            results.append(None)
            continue
        row = {
            f"cell_{entry['first']}": values["d1"] * 1e12,
            f"{entry['first']}_transition": values["t1"] * 1e12,
            f"cell_{entry['second']}": values["d2"] * 1e12,
            f"{entry['second']}_transition": values["t2"] * 1e12,
            "hold_ps": hold,
        }
        if entry["charge"]:
            # The source's branch current flows into its + node, so the charge it delivers is -q.
            for figure, (rising, falling) in charges.items():
                first, last = FIGURES[figure]
                swing = vdd * (last - first)
                row[f"rise_{figure}"] = -values[rising] / swing * 1e15
                row[f"fall_{figure}"] = values[falling] / swing * 1e15
        results.append(row)
    return results


STEP_FLOOR_PS = 0.2
STEP_RAMP_CAP_PS = 2.0
STEP_CAP_PS = 5.0


def step_ps(slew: float, edge_ps: float | None = None) -> float:
    """Largest time step: a twentieth of the input ramp, between 0.2 and 2 ps, or a twentieth of
    the fastest the output edge can be at this load, up to 5 ps, whichever is larger.

    The 2 ps limit holds wherever the output may switch fast, which a slow ramp into a light load
    does (INVx1 R at 160 ps and 0.36 fF: a 5 ps limit moved the fall transition by 0.35 ps). A fast
    ramp into a heavy load gives a slow output, and there a fine step through its long window only
    lengthens the run. The input ramp is cut into pieces whose corners are breakpoints, so ngspice
    steps finely while the input moves whatever this limit is.
    """
    ramp = min(STEP_RAMP_CAP_PS, max(STEP_FLOOR_PS, slew / 0.8 / 20.0))
    if edge_ps is None:
        return ramp
    return max(ramp, min(STEP_CAP_PS, edge_ps / 20.0))


# The probe only sizes the windows, so it runs on the coarsest step.
PROBE_STEP_PS = STEP_CAP_PS

# Print step of every transient, which sets ngspice's first step to a tenth of it.
FIRST_STEP_PS = 0.05

# Pieces of each input ramp; the breakpoints between them keep the step to a twentieth of the ramp.
RAMP_SEGMENTS = 20

# Largest step of the pin run, which is a transient of its own. The pin current jumps at the ramp's
# first corner, and at the grid's 1.25 ps the integral up to the delay threshold came out 0.4% low
# on INVx1 R (up to 1.1% elsewhere) against this step, the full-swing one up to 0.37% low.
PIN_STEP_PS = 0.05
