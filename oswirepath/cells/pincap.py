"""Pin capacitance from a second simulation: the pin charges through a series resistor."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..tools import templates
from .measure import tran_stop_ps
from .session import CharacterizeError, run_ngspice

SERIES_OHMS = 15e3
STEP_PS = 10.0
RESOLUTION_PS = 0.02


@dataclass
class SeriesRun:
    cell: str
    pin: str
    ports: list[str]
    netlist: Path
    models: Path | None
    osdi: Path
    vdd: float
    temp: float
    side: dict[str, float] = field(default_factory=dict)
    loads: dict[str, float] = field(default_factory=dict)
    ohms: float = SERIES_OHMS


def deck(run: SeriesRun, edge: str, stop_ps: float) -> str:
    if edge not in ("rise", "fall"):
        raise CharacterizeError(f"edge {edge!r} is neither rise nor fall")
    start, end = (0.0, run.vdd) if edge == "rise" else (run.vdd, 0.0)
    template = templates().get_template("pincap_series.sp")
    return template.render(
        cell=run.cell, pin=run.pin, models=run.models, netlist=run.netlist, temp=f"{run.temp:g}",
        vdd=f"{run.vdd:g}", start=f"{start:g}", end=f"{end:g}", step_ps=f"{STEP_PS:g}",
        step_end_ps=f"{STEP_PS + 1:g}", ohms=f"{run.ohms:g}", side={k: f"{v:g}" for k, v in run.side.items()},
        ports=[port.lower() for port in run.ports], loads={k: f"{v:g}" for k, v in run.loads.items()},
        resolution_ps=f"{RESOLUTION_PS:g}", stop_ps=f"{stop_ps:g}", tran_stop_ps=f"{tran_stop_ps(stop_ps, RESOLUTION_PS):g}",
        half=f"{run.vdd / 2:g}", edge=edge)


@dataclass(frozen=True)
class SeriesResult:
    t50_s: float
    settled_v: float
    charge_c: float


def parse(output: str, label: str) -> SeriesResult:
    lines = [line for line in output.splitlines() if line.startswith("@ t50 ")]
    if len(lines) != 1:
        raise CharacterizeError(f"{label}: {len(lines)} result lines, need one")
    words = lines[0].split()
    if len(words) != 7 or words[3] != "settled" or words[5] != "charge":
        raise CharacterizeError(f"{label}: unparsed result line {lines[0]!r}")
    try:
        t50, settled, charge = float(words[2]), float(words[4]), float(words[6])
    except ValueError:
        raise CharacterizeError(f"{label}: a measurement is missing or garbled in {lines[0]!r}") from None
    if not (math.isfinite(t50) and t50 > 0):
        raise CharacterizeError(f"{label}: 50% charging time {t50} is not a positive number")
    if not math.isfinite(charge):
        raise CharacterizeError(f"{label}: charge {charge} is not a number")
    return SeriesResult(t50, settled, charge)


@dataclass(frozen=True)
class SeriesCapacitance:
    from_t50_ff: float
    from_charge_ff: float


def series_capacitance(run: SeriesRun, edge: str, folder: Path, guess_ff: float = 1.0) -> SeriesCapacitance:
    """Capacitance in fF two ways: t50 / (R ln 2), and the charge through the resistor over the swing."""
    label = f"{run.cell} pin {run.pin} {edge}"

    # ten time constants of the guess let the pin settle
    stop_ps = STEP_PS + 1 + 10 * run.ohms * guess_ff * 1e-3
    output = run_ngspice(deck(run, edge, stop_ps), Path(folder), f"pincap_{run.pin}_{edge}", run.osdi)
    result = parse(output, label)
    target = run.vdd if edge == "rise" else 0.0
    if abs(result.settled_v - target) > 0.01 * run.vdd:
        raise CharacterizeError(f"{label}: pin ends at {result.settled_v:.4g} V, not settled at {target:g} V")

    # a rising step pushes charge into the pin and a falling one draws it out
    charge = result.charge_c if edge == "rise" else -result.charge_c
    if charge <= 0:
        raise CharacterizeError(f"{label}: charge through the resistor {result.charge_c:.4g} C has the wrong sign")
    return SeriesCapacitance(from_t50_ff=result.t50_s / (run.ohms * math.log(2)) * 1e15,
                             from_charge_ff=charge / run.vdd * 1e15)
