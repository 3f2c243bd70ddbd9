"""Pin capacitance from second simulations that hold the written figures to account."""

from __future__ import annotations

import math
import os
from collections.abc import Callable, Mapping, Sequence
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..tools import templates
from .arcs import POSITIVE, ArcError, arc_states, companion_loads
from .header import HeaderError, _cell_file_group, _text, read_cell, read_grids, read_header
from .kit import Kit, split_cell_name
from .measure import EDGES, FIGURES, PINCAP_SLEW_PS, SETTLE_SHARE, START_PS, tran_stop_ps
from .netlist import simulated_cell
from .session import CharacterizeError, run_ngspice

SERIES_OHMS = 15e3
SENSE_OHMS = 1.0

# The figure that the library writes as the pin's capacitance, chosen on played-back paths
# (make pin-figures). The full-swing charge left OpenSTA up to 15.6% slow on the CI path sample.
WRITTEN_FIGURE = "delay"

# series run
STEP_PS = 10.0
RESOLUTION_PS = 0.2
PIN_SETTLE_SHARE = 0.01

# sense run
# The hold is near the pin run's at the smallest load (some 63 ps), because FAx1's full figure
# keeps growing with the window: pin A of FAx1 SL with B and CI high rises 1.999, 2.011 and
# 2.024 fF at holds of 63, 200 and 1000 ps.
SENSE_HOLD_PS = 60.0

# Through 1 ohm the current jumps at each ramp corner, and the integral joins the time points
# with straight lines, so the step stays fine: at 0.2 ps a plain 0.6 fF capacitor came back
# 0.23% low on its falling delay figure.
SENSE_STEP_PS = 0.05

# series figure against the written one
AGREEMENT = 0.10


@dataclass
class PinRun:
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
    output: str | None = None
    sense: str | None = None
    when: str = ""

    @property
    def label(self) -> str:
        state = f" when {self.when}" if self.when else ""
        towards = f" to {self.output}" if self.output else ""
        return f"{self.cell} pin {self.pin}{towards}{state}"

    def output_rail(self, edge: str) -> float | None:
        """Level the checked output settles at after the pin's edge."""
        if self.output is None:
            return None
        high = (edge == "rise") == (self.sense == POSITIVE)
        return self.vdd if high else 0.0


def figure_shares(figure: str) -> tuple[float, float]:
    if figure not in FIGURES:
        raise CharacterizeError(f"no pin capacitance figure {figure!r}; known are {', '.join(FIGURES)}")
    start, end = FIGURES[figure]
    if not 0.0 <= start < end <= 1.0:
        raise CharacterizeError(f"figure {figure}: shares {start:g} to {end:g} do not lie in the swing in order")
    return start, end


def _check_edge(edge: str) -> None:
    if edge not in EDGES:
        raise CharacterizeError(f"edge {edge!r} is neither rise nor fall")


@dataclass(frozen=True)
class Window:
    edge: str
    begin_ps: float
    end_ps: float


def _measurements(run: PinRun, figure: str, window: Window) -> dict:
    """Crossings, charge window and settle probes of one edge, for either deck."""
    _check_edge(window.edge)
    start, end = figure_shares(figure)
    leave, reach = (0.0, run.vdd) if window.edge == "rise" else (run.vdd, 0.0)

    def level(share: float) -> str:
        return f"{leave + share * (reach - leave):g}"

    # The pin only nears its far rail, so a share of 1 ends the charge at the end of the window
    # instead of at a crossing; the settle check then bounds what is left out.
    edge = window.edge
    crossings = {}
    if start > 0.0:
        crossings[f"from_{edge}"] = level(start)
    if end < 1.0:
        crossings[f"to_{edge}"] = level(end)
    return {
        "edge": edge, "crossings": crossings, "begin_ps": f"{window.begin_ps:g}", "end_ps": f"{window.end_ps:g}",
        "charge_from": f"$&from_{edge}" if start > 0.0 else f"{window.begin_ps:g}p",
        "charge_to": f"$&to_{edge}" if end < 1.0 else f"{window.end_ps:g}p",
    }


def _common(run: PinRun, figure: str, windows: Sequence[Window]) -> dict:
    return dict(
        cell=run.cell, pin=run.pin.lower(), models=run.models, netlist=run.netlist, temp=f"{run.temp:g}",
        vdd=f"{run.vdd:g}", side={name.lower(): f"{level:g}" for name, level in run.side.items()},
        ports=[port.lower() for port in run.ports],
        loads={name.lower(): f"{load:g}" for name, load in run.loads.items()},
        output=run.output.lower() if run.output else None,
        edges=[_measurements(run, figure, window) for window in windows])


def series_stop_ps(guess_ff: float, ohms: float = SERIES_OHMS) -> float:
    # ten time constants of the guess let the pin settle
    return STEP_PS + 1 + 10 * ohms * guess_ff * 1e-3


def series_deck(run: PinRun, edge: str, figure: str, stop_ps: float, ohms: float = SERIES_OHMS) -> str:
    _check_edge(edge)
    start, end = (0.0, run.vdd) if edge == "rise" else (run.vdd, 0.0)
    return templates().get_template("pincap_series.sp").render(
        **_common(run, figure, [Window(edge, STEP_PS, stop_ps)]),
        start=f"{start:g}", end=f"{end:g}", step_ps=f"{STEP_PS:g}", step_end_ps=f"{STEP_PS + 1:g}",
        ohms=f"{ohms:g}", resolution_ps=f"{RESOLUTION_PS:g}",
        tran_stop_ps=f"{tran_stop_ps(stop_ps, RESOLUTION_PS):g}")


def sense_windows() -> list[Window]:
    """The rising ramp with its hold, then the falling one, as the pin run drives the pin."""
    ramp = PINCAP_SLEW_PS / 0.8
    second = START_PS + ramp + SENSE_HOLD_PS
    return [Window("rise", START_PS, second), Window("fall", second, second + ramp + SENSE_HOLD_PS)]


def sense_deck(run: PinRun, figure: str) -> str:
    rise, fall = sense_windows()
    ramp = PINCAP_SLEW_PS / 0.8
    return templates().get_template("pincap_sense.sp").render(
        **_common(run, figure, [rise, fall]),
        ramp=[f"{time:g}p" for time in (rise.begin_ps, rise.begin_ps + ramp, fall.begin_ps, fall.begin_ps + ramp)],
        ohms=f"{SENSE_OHMS:g}", step_ps=f"{SENSE_STEP_PS:g}",
        tran_stop_ps=f"{tran_stop_ps(fall.end_ps, SENSE_STEP_PS):g}")


RESULT_NAMES = ("pin", "output", "charge")


def parse(output: str, label: str, edges: Sequence[str], wanted: Sequence[str]) -> dict[str, dict[str, float]]:
    """The '@ pincap EDGE NAME VALUE ...' line of each edge, every wanted value present and finite."""
    lines = [line for line in output.splitlines() if line.split()[:2] == ["@", "pincap"]]
    found = [line.split()[2] if len(line.split()) > 2 else "" for line in lines]
    if sorted(found) != sorted(edges):
        raise CharacterizeError(f"{label}: result lines for {found or 'no edge'}, need one each for {list(edges)}")
    results = {}
    for edge, line in zip(found, lines):
        words = line.split()[3:]
        if len(words) % 2 or any(name not in RESULT_NAMES for name in words[::2]):
            raise CharacterizeError(f"{label}: unparsed result line {line!r}")
        values = {}
        for name, word in zip(words[::2], words[1::2]):
            try:
                values[name] = float(word)
            except ValueError:
                raise CharacterizeError(f"{label}: {name} is missing or garbled in {line!r}") from None
            if not math.isfinite(values[name]):
                raise CharacterizeError(f"{label}: {name} {word} is not a number")
        missing = [name for name in wanted if name not in values]
        if missing:
            raise CharacterizeError(f"{label}: no {', '.join(missing)} in {line!r}")
        results[edge] = values
    return results


def _capacitance(run: PinRun, edge: str, figure: str, values: Mapping[str, float], label: str,
                 pin_share: float) -> float:
    """Charge over the figure's part of the swing, in fF, once the pin and the output have settled."""
    label = f"{label} {edge}"

    # settle
    target = run.vdd if edge == "rise" else 0.0
    if abs(values["pin"] - target) > pin_share * run.vdd:
        raise CharacterizeError(f"{label}: pin ends at {values['pin']:.4g} V, not settled at {target:g} V")
    rail = run.output_rail(edge)
    if rail is not None and abs(values["output"] - rail) > SETTLE_SHARE * run.vdd:
        raise CharacterizeError(f"{label}: {run.output} ends at {values['output']:.4g} V, "
                                f"not settled at {rail:g} V")

    # a rising pin takes charge in through the source and a falling one gives it back
    charge = values["charge"] if edge == "rise" else -values["charge"]
    if charge <= 0:
        raise CharacterizeError(f"{label}: charge through the resistor {values['charge']:.4g} C has the wrong sign")
    start, end = figure_shares(figure)
    return charge / ((end - start) * run.vdd) * 1e15


def _wanted(run: PinRun) -> list[str]:
    return ["pin", "charge"] + (["output"] if run.output else [])


def series_capacitance(run: PinRun, edge: str, figure: str, folder: Path, guess_ff: float = 1.0,
                       ohms: float = SERIES_OHMS) -> float:
    """The figure in fF with the pin driven from a step through the series resistor."""
    label = f"{run.label}, {figure} figure through {ohms:g} ohm"
    stop_ps = series_stop_ps(guess_ff, ohms)
    output = run_ngspice(series_deck(run, edge, figure, stop_ps, ohms), Path(folder),
                         f"series_{run.pin}_{edge}_{figure}", run.osdi)
    values = parse(output, label, [edge], _wanted(run))[edge]
    return _capacitance(run, edge, figure, values, label, PIN_SETTLE_SHARE)


def sense_capacitance(run: PinRun, figure: str, folder: Path) -> dict[str, float]:
    """The figure in fF of both edges, the pin driven by the pin run's ramps through a small resistor."""
    label = f"{run.label}, {figure} figure on the {PINCAP_SLEW_PS:g} ps ramp"
    output = run_ngspice(sense_deck(run, figure), Path(folder), f"sense_{run.pin}_{figure}", run.osdi)
    results = parse(output, label, EDGES, _wanted(run))
    return {edge: _capacitance(run, edge, figure, results[edge], label, SETTLE_SHARE) for edge in EDGES}


Measure = Callable[[PinRun, str, Path], Mapping[str, float]]


def pin_capacitance(runs: Sequence[PinRun], figure: str, folder: Path, measure: Measure,
                    workers: int | None = None) -> dict[str, float]:
    """Largest figure of each edge over the pin's states, the values the library writes."""
    if not runs:
        raise CharacterizeError(f"no states to measure the {figure} figure on")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        jobs = [pool.submit(measure, run, figure, folder / f"state{number}") for number, run in enumerate(runs)]
        states = [job.result() for job in jobs]
    for run, values in zip(runs, states):
        if set(values) != set(EDGES) or not all(math.isfinite(value) and value > 0 for value in values.values()):
            raise CharacterizeError(f"{run.label}: {figure} figure {dict(values)} is not a positive rise and fall")
    return {edge: max(values[edge] for values in states) for edge in EDGES}


def series_measure(guess_ff: float = 1.0) -> Measure:
    """Both edges by the series run, one transient each."""
    def measure(run: PinRun, figure: str, folder: Path) -> dict[str, float]:
        return {edge: series_capacitance(run, edge, figure, folder, guess_ff) for edge in EDGES}
    return measure


# runs of a committed cell

def state_runs(kit: Kit, cell: str, committed: Path, folder: Path) -> dict[str, list[PinRun]]:
    """One run per arc state of each input, set up as the characteriser's pin run sets it up."""
    _, flavour = split_cell_name(cell)
    liberty = kit.liberty(cell)
    header = read_header(liberty)
    facts = read_cell(liberty, cell)
    grids = read_grids(Path(committed), cell)
    vdd = header.voltage

    # the flat cell as the characteriser simulated it
    flat, _ = simulated_cell(kit.netlist(flavour), cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.sp"
    netlist.write_text(flat.text(kit.netlist(flavour).name))

    runs: dict[str, list[PinRun]] = {pin: [] for pin in facts.inputs}
    for output in facts.outputs:
        for state in arc_states(facts.functions[output], output):
            if (output, state.pin) not in grids:
                raise CharacterizeError(f"{committed}: no grid for {state.pin}->{output}")
            load = min(grids[(output, state.pin)][1])
            try:
                loads = companion_loads(cell, facts.outputs, output, load, share=1.0)
            except ArcError as error:
                raise CharacterizeError(str(error)) from None
            levels = state.side_levels()
            runs[state.pin].append(PinRun(
                cell=cell, pin=state.pin, ports=flat.ports, netlist=netlist.resolve(), models=kit.models(),
                osdi=kit.osdi, vdd=vdd, temp=header.temperature,
                side={name: vdd * levels.get(name, 0) for name in facts.inputs if name != state.pin},
                loads=loads,
                output=output, sense=state.sense, when=state.when))
    return runs


def written_capacitance(path: Path, cell: str) -> dict[str, dict[str, float]]:
    """Rise and fall capacitance of every input pin of one committed cell file, in file order."""
    try:
        group = _cell_file_group(Path(path), cell)
    except HeaderError as error:
        raise CharacterizeError(str(error)) from None
    written = {}
    for pin in group.get_groups("pin"):
        if _text(pin.get_attribute("direction", "")).strip() != "input":
            continue
        name = _text(pin.args[0]).strip()
        values = {}
        for edge in EDGES:
            text = _text(pin.get_attribute(f"{edge}_capacitance", "")).strip()
            try:
                values[edge] = float(text)
            except ValueError:
                raise CharacterizeError(f"{path}: pin {name} {edge}_capacitance {text!r} "
                                        "is missing or garbled") from None
            if not (math.isfinite(values[edge]) and values[edge] > 0):
                raise CharacterizeError(f"{path}: pin {name} {edge}_capacitance {text} is not a positive number")
        written[name] = values
    if not written:
        raise CharacterizeError(f"{path}: cell {cell} has no input pin")
    return written


# checks

@dataclass(frozen=True)
class Comparison:
    cell: str
    pin: str
    edge: str
    figure: str
    measured_ff: float
    written_ff: float

    @property
    def error(self) -> float:
        return self.measured_ff / self.written_ff - 1

    def line(self) -> str:
        return (f"{self.cell:22} {self.pin:3} {self.edge:4} {self.figure:5} {self.measured_ff:9.4f} "
                f"{self.written_ff:9.4f} {100 * self.error:+7.2f}%")


TABLE_HEAD = f"{'cell':22} {'pin':3} {'edge':4} {'figure':5} {'measured':>9} {'written':>9} {'error':>8}"


def table(comparisons: Sequence[Comparison]) -> str:
    return "\n".join([TABLE_HEAD] + [comparison.line() for comparison in comparisons])


def check_agreement(comparison: Comparison, limit: float = AGREEMENT) -> None:
    """The series figure must lie within the limit of the written one."""
    c = comparison
    if not (math.isfinite(c.measured_ff) and math.isfinite(c.written_ff) and c.written_ff > 0):
        raise CharacterizeError(f"{c.cell} pin {c.pin} {c.edge}: measured {c.measured_ff} fF or written "
                                f"{c.written_ff} fF is not a number")
    if abs(c.error) > limit:
        raise CharacterizeError(f"{c.cell} pin {c.pin} {c.edge}: series {c.figure} figure {c.measured_ff:.4f} fF "
                                f"against {c.written_ff:.4f} fF written, {100 * c.error:+.2f}%, "
                                f"past {100 * limit:g}%")


def check_edges(cell: str, pin: str, measured: Mapping[str, float], written: Mapping[str, float]) -> None:
    """Each measured edge must lie nearer its own written value than half the written split.

    A pass means the two edges were not written swapped.
    """
    for values, what in ((measured, "measured"), (written, "written")):
        if set(values) != set(EDGES) or not all(math.isfinite(value) for value in values.values()):
            raise CharacterizeError(f"{cell} pin {pin}: {what} edges {dict(values)} are not a rise and a fall number")
    bound = abs(written["rise"] - written["fall"]) / 2
    for edge in EDGES:
        gap = abs(measured[edge] - written[edge])
        if not gap < bound:
            raise CharacterizeError(
                f"{cell} pin {pin} {edge}: measured {measured[edge]:.4f} fF is {gap:.4f} fF from the written "
                f"{written[edge]:.4f} fF, not under half the written split {bound:.4f} fF "
                f"(rise {written['rise']:.4f}, fall {written['fall']:.4f})")


def relative_split(values: Mapping[str, float]) -> float:
    return abs(values["rise"] - values["fall"]) / max(values["rise"], values["fall"])


def widest_split(written: Mapping[tuple[str, str], Mapping[str, float]]) -> tuple[str, str]:
    """The (cell, pin) whose written rise and fall differ most, relative to the larger."""
    if not written:
        raise CharacterizeError("no written pin capacitance to choose from")
    return max(sorted(written), key=lambda key: relative_split(written[key]))


def committed_cells(folder: Path) -> dict[str, Path]:
    paths = sorted(Path(folder).glob("*.lib"))
    if not paths:
        raise CharacterizeError(f"{folder}: no committed cell files")
    return {path.stem: path for path in paths}


def library_written(folder: Path) -> dict[tuple[str, str], dict[str, float]]:
    return {(cell, pin): values for cell, path in committed_cells(folder).items()
            for pin, values in written_capacitance(path, cell).items()}


def series_point(kit: Kit, cell: str, committed: Path, folder: Path, figure: str,
                 workers: int | None = None) -> list[Comparison]:
    """The first input pin of one cell by the series run, against its written values."""
    written = written_capacitance(committed, cell)
    runs = state_runs(kit, cell, committed, folder)
    pin = read_cell(kit.liberty(cell), cell).inputs[0]
    if pin not in written:
        raise CharacterizeError(f"{committed}: no capacitance written for pin {pin}")

    # the window runs ten time constants of twice the larger written value
    measure = series_measure(2 * max(written[pin].values()))
    measured = pin_capacitance(runs[pin], figure, Path(folder) / pin, measure, workers)
    return [Comparison(cell, pin, edge, figure, measured[edge], written[pin][edge]) for edge in EDGES]


def sense_point(kit: Kit, cell: str, pin: str, committed: Path, folder: Path, figure: str,
                workers: int | None = None) -> dict[str, float]:
    """Both edges of one pin by the sense run, each the largest over the pin's states."""
    runs = state_runs(kit, cell, committed, folder)
    if not runs.get(pin):
        raise CharacterizeError(f"{cell}: no arc states for pin {pin}")
    return pin_capacitance(runs[pin], figure, Path(folder) / pin, sense_capacitance, workers)
