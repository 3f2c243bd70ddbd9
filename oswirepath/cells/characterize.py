"""NLDM characterisation of one cell in one ngspice process."""

from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from .. import tools
from .arcs import ArcError, ArcState, arc_states, companion_loads, loaded_with, table_share
from .header import CHECK_PREFIX, CellFacts, HeaderFacts
from .measure import (FIRST_STEP_PS, MAX_DOUBLINGS, PIN_STEP_PS, PINCAP_SLEW_PS, PROBE_STEP_PS, RAMP_SEGMENTS, START_PS, Point,
                      charge_windows, pincap_columns, read_rows, step_ps, tran_stop_ps)
from .rounds import CheckRounds
from .session import SKIPPED_COMMAND, CharacterizeError, SpiceSession, Stats

# A long round is fed in blocks of this many transients, each with its own marker, so that a
# FAx1 grid of some 2,000 transients shows its progress. A block also ends where the arc state
# changes, so that the CPU time read between blocks belongs to one state.
ROUND_CHUNK = 250


def state_blocks(entries: list[dict], states: list[ArcState]) -> list[tuple[ArcState, list[dict]]]:
    """Entries cut into blocks of one state each and at most ROUND_CHUNK long, in their order."""
    blocks: list[tuple[ArcState, list[dict]]] = []
    for entry, state in zip(entries, states, strict=True):
        if not blocks or blocks[-1][0] != state or len(blocks[-1][1]) == ROUND_CHUNK:
            blocks.append((state, []))
        blocks[-1][1].append(entry)
    return blocks

def parse_pair(text: str) -> tuple[str, str]:
    """A pin pair written PIN->OUTPUT, as (output, pin)."""
    pin, arrow, output = text.partition("->")
    if not arrow or not pin.strip() or not output.strip():
        raise CharacterizeError(f"pin pair {text!r} is not written PIN->OUTPUT")
    return output.strip(), pin.strip()


def select_pairs(cell: str, facts: CellFacts, grids: dict, pairs: list[str], source: str) -> tuple[dict, list[ArcState]]:
    """The committed grids and the arc states of the named pin pairs alone."""
    if not grids:
        raise CharacterizeError(f"{cell}: --pairs needs the committed grid (--grid)")
    wanted = [parse_pair(text) for text in pairs]
    unknown = [f"{pin}->{output}" for output, pin in wanted if (output, pin) not in grids]
    if unknown:
        raise CharacterizeError(f"{cell}: no pin pair {', '.join(unknown)} in {source}")
    kept = {pair: grids[pair] for pair in wanted}
    states = [state for output in facts.outputs for state in arc_states(facts.functions[output], output)
              if (state.output, state.pin) in kept]
    return kept, states


# Transients per cell, probes, doublings and interval checks included.
COUNT_CAP = {"AOI22xp33": 3000, "FAx1": 4000}
COUNT_CAP_DEFAULT = 1500

Grid = tuple[tuple[float, ...], tuple[float, ...]]


def count_cap(cell: str) -> int:
    base = cell.split("_ASAP7_")[0]
    return COUNT_CAP.get(base, COUNT_CAP_DEFAULT)


_LABEL = re.compile(r"^\* (\S+) arc (\S+)->(\S+) state ")
_LOAD = re.compile(r"^alterparam load_(\w+)=(\S+)f$")
# piped command files by the companion loads of their runs: the tables' share, or all of it
TABLE_RUNS = ("grid", "check", "refine", "probe_share")
FULL_RUNS = ("probe", "pins")


def loads_follow_rule(folder: Path, cell: str) -> int:
    """The count of table runs in a characterisation's piped commands (NAME.cmd) that measure an
    output with companions. Each table run (grid, check, refine and the share probe) must load
    every companion with the tables' share of the measured output's load, and the probe and the pin
    run with all of it. A run that does not, a run without its reset, a file of another kind, or
    a folder with no such table run fails."""
    rules = loaded_with(cell)
    share = table_share(cell)
    files = sorted(Path(folder).glob("*.cmd"))
    if not files:
        raise CharacterizeError(f"{cell}: no piped commands in {folder}, so the output loads cannot be shown")
    count = 0
    for path in files:
        expected = _file_share(path.name, share)
        if expected is None:
            raise CharacterizeError(f"{cell}: {path.name} is no piped command file of the characteriser")
        label, loads = None, {}
        for line in path.read_text().splitlines():
            match = _LABEL.match(line)
            if match:
                if label is not None:
                    raise CharacterizeError(f"{cell}: {path.name} starts {match.group(2)}->{match.group(3)} "
                                            f"before the run of {label.group(2)}->{label.group(3)} is reset")
                label, loads = match, {}
            elif (found := _LOAD.match(line.strip())) is not None:
                loads[found.group(1)] = found.group(2)
            elif line.strip() == "reset" and label is not None:
                output = label.group(3)
                for companion in rules.get(output, ()):
                    if not _carries_share(loads.get(companion.lower()), loads.get(output.lower()), expected):
                        raise CharacterizeError(
                            f"{cell}: {path.name} runs {label.group(2)}->{output} with {companion} at "
                            f"{loads.get(companion.lower())} fF and {output} at {loads.get(output.lower())} fF, "
                            f"where it takes {expected:g} of it")
                count += bool(rules.get(output)) and path.name.startswith(TABLE_RUNS)
                label = None
        if label is not None:
            raise CharacterizeError(f"{cell}: {path.name} ends before the run of {label.group(2)}->{label.group(3)} "
                                    f"is reset")
    if rules and not count:
        raise CharacterizeError(f"{cell}: no table run in {folder} measures {', '.join(sorted(rules))}")
    return count


def _file_share(name: str, share: float) -> float | None:
    """The share of the measured output's load on companions in one piped command file, by its
    name, or None for a name the characteriser does not write."""
    if name.startswith(TABLE_RUNS):
        return share
    if name.startswith(FULL_RUNS):
        return 1.0
    return None


def _carries_share(companion: str | None, measured: str | None, share: float) -> bool:
    """Whether a companion's load, as the commands print it to six digits, is the share of the
    measured output's load, which must be positive."""
    try:
        companion_ff, measured_ff = float(companion), float(measured)
    except (TypeError, ValueError):
        return False
    if not measured_ff > 0.0 or companion_ff < 0.0:
        return False
    return abs(companion_ff - share * measured_ff) <= 1e-5 * share * measured_ff


def output_loads(cell: str, outputs, measured: str, load: float, share: float = 1.0) -> dict[str, float]:
    """The load on each output while the measured output drives the given load, its companions
    carrying the given share of it (the tables' share, or all of it in a pin run)."""
    try:
        return companion_loads(cell, outputs, measured, load, share)
    except ArcError as error:
        raise CharacterizeError(str(error)) from None


@dataclass
class Setup:
    cell: str
    ports: list[str]
    facts: CellFacts
    header: HeaderFacts
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    models: Path
    osdi: Path
    netlist: Path
    states: list[ArcState] = field(default_factory=list)
    grids: dict[tuple[str, str], Grid] = field(default_factory=dict)
    check: bool = True
    cap: int | None = None
    pins_only: bool = False

    def __post_init__(self):
        if not self.states:
            for output in self.facts.outputs:
                self.states.extend(arc_states(self.facts.functions[output], output))
        if self.cap is None:
            self.cap = count_cap(self.cell)
        if self.pins_only and self.check:
            raise CharacterizeError(f"{self.cell}: a pin run alone needs a committed grid, so it has no interval check")

        # every pin pair starts on the cell's grid unless a committed one is given
        pairs = sorted({(state.output, state.pin) for state in self.states})
        if not self.grids:
            self.grids = {pair: (tuple(self.slews), tuple(self.loads)) for pair in pairs}
        extra = sorted(set(self.grids) - set(pairs))
        lacking = sorted(set(pairs) - set(self.grids))
        if extra or lacking:
            names = ", ".join(f"{pin}->{output}" for output, pin in lacking + extra)
            raise CharacterizeError(f"{self.cell}: grids do not match the arcs of the function ({names})")
        for (output, pin), (slews, loads) in self.grids.items():
            if PINCAP_SLEW_PS not in slews:
                raise CharacterizeError(f"{self.cell} {pin}->{output}: slew axis lacks the "
                                        f"{PINCAP_SLEW_PS:g} ps pin capacitance ramp")

    @property
    def vdd(self) -> float:
        return self.header.voltage


class Characterizer(CheckRounds):
    def __init__(self, setup: Setup, folder: Path):
        self.setup = setup
        self.folder = Path(folder)
        self.stats = Stats()
        self.rate: dict[ArcState, float] = {}
        self.edge_rate: dict[ArcState, float] = {}
        self.grids: dict[tuple[str, str], Grid] = dict(setup.grids)
        self.done: dict[Point, dict] = {}
        self.pins: dict[Point, dict] = {}
        self.judged: list[dict] = []
        templates = tools.templates()
        self.circuit_template = templates.get_template("characterize.sp")
        self.runs_template = templates.get_template("characterize_runs.sp")
        self.spice: SpiceSession | None = None

    # deck

    def step(self, point: Point, attempt: int = 0) -> float:
        """Time step of one point; before the probe has run, the probe's own step.

        Each retry halves the step as well as doubling the window, and runs on Gear integration
        instead of the trapezoidal rule. ngspice can stop a settled FAx1 output on "timestep too
        small" at one step sequence and pass at another, and a longer window alone would fail at
        the same time point again. Some FAx1 L states with every other input low stop within the
        first picosecond at any step under the trapezoidal rule and pass under Gear.
        """
        if point.state not in self.edge_rate:
            return PROBE_STEP_PS / 2 ** attempt
        return step_ps(point.slew, self.edge_rate[point.state] * point.load) / 2 ** attempt

    def _run_entry(self, run_id: int, point: Point, hold: float, charge: bool, attempt: int = 0,
                   full_companions: bool = False) -> dict:
        setup, header, state = self.setup, self.setup.header, point.state
        step = PIN_STEP_PS / 2 ** attempt if charge else self.step(point, attempt)
        vdd = setup.vdd
        rising_first = state.sense == "positive_unate"
        first, second = ("rise", "fall") if rising_first else ("fall", "rise")

        def out_mid(edge):
            pct = header.output_threshold_pct_rise if edge == "rise" else header.output_threshold_pct_fall
            return vdd * pct / 100.0

        def slew_pair(edge):
            if edge == "rise":
                return (vdd * header.slew_lower_threshold_pct_rise / 100.0,
                        vdd * header.slew_upper_threshold_pct_rise / 100.0)
            return (vdd * header.slew_upper_threshold_pct_fall / 100.0,
                    vdd * header.slew_lower_threshold_pct_fall / 100.0)

        tr = point.slew / 0.8
        second_ps = START_PS + tr + hold
        stop_ps = second_ps + tr + hold
        side = state.side_levels()
        low = {pin: vdd * side.get(pin, 0) for pin in setup.facts.inputs}
        high = dict(low)
        low[state.pin], high[state.pin] = 0.0, vdd
        # the pin run and the first probe load companions fully
        loads = output_loads(setup.cell, setup.facts.outputs, state.output, point.load,
                             1.0 if charge or full_companions else table_share(setup.cell))
        return {
            "id": run_id, "label": point.label(setup.cell), "pin": state.pin, "output": state.output,
            "slew_ps": f"{point.slew:g}", "hold_ps": f"{hold:.6g}", "loads": {k: f"{v:g}" for k, v in loads.items()},
            "low": {k: f"{v:g}" for k, v in low.items()}, "high": {k: f"{v:g}" for k, v in high.items()},
            "method": "trap" if attempt == 0 else "gear",
            "step_ps": f"{step:g}", "stop_ps": f"{stop_ps:.6g}", "second_ps": f"{second_ps:.6g}",
            "tran_stop_ps": f"{tran_stop_ps(stop_ps, step):.6g}",
            "input_rise": f"{vdd * header.input_threshold_pct_rise / 100.0:g}",
            "input_fall": f"{vdd * header.input_threshold_pct_fall / 100.0:g}",
            "first": first, "second": second,
            "output_first": f"{out_mid(first):g}", "output_second": f"{out_mid(second):g}",
            "slew_first": [f"{v:g}" for v in slew_pair(first)],
            "slew_second": [f"{v:g}" for v in slew_pair(second)],
            "charge": charge,
            "charge_windows": charge_windows(START_PS, second_ps, tr) if charge else {},
        }

    def circuit(self) -> str:
        """The cell's circuit, read once by the cell's ngspice process."""
        setup = self.setup
        return self.circuit_template.render(
            cell=setup.cell, models=setup.models, netlist=setup.netlist, temp=f"{setup.header.temperature:g}",
            vdd=f"{setup.vdd:g}", start_ps=f"{START_PS:g}", outputs=list(setup.facts.outputs),
            inputs=list(setup.facts.inputs), ports=[p.lower() for p in setup.ports], segments=RAMP_SEGMENTS)

    def commands(self, entries: list[dict], name: str = "round") -> str:
        """One round of transients, as commands piped to the cell's ngspice process."""
        setup = self.setup
        return self.runs_template.render(cell=setup.cell, name=name, start_ps=f"{START_PS:g}",
                                         first_step_ps=f"{FIRST_STEP_PS:g}",
                                         outputs=list(setup.facts.outputs), inputs=list(setup.facts.inputs),
                                         runs=entries)

    def session(self) -> "SpiceSession":
        """The cell's one ngspice process, started on the first round."""
        if self.spice is None:
            self.spice = SpiceSession(self.circuit(), self.folder, self.setup.osdi, self.stats)
        return self.spice

    def close(self) -> None:
        if self.spice is not None:
            self.spice.close()

    # windows

    def hold_ps(self, point: Point) -> float:
        tr = point.slew / 0.8
        return 50.0 + 0.25 * tr + self.rate[point.state] * point.load

    def probe(self):
        """Output transition at the largest load and the fastest ramp sets each state's window and
        time step. Companion outputs carry the whole load here, as in the pin run, whose windows
        come from this probe too. Where the tables give companions a smaller share, a second probe
        at that share sets the step of those states, because their edges are faster there."""
        load = max(max(loads) for _, loads in self.grids.values())
        slew = min(min(slews) for slews, _ in self.grids.values())
        edges = self._probe_edges(list(self.setup.states), slew, load, "probe", full_companions=True)
        fastest = {state: edge[1] for state, edge in edges.items()}
        ruled = loaded_with(self.setup.cell)
        shared = [state for state in self.setup.states if ruled.get(state.output)]
        if shared and table_share(self.setup.cell) < 1.0 and not self.setup.pins_only:
            for state, edge in self._probe_edges(shared, slew, load, "probe_share", full_companions=False).items():
                fastest[state] = min(fastest[state], edge[1])
        for state, (worst, _) in edges.items():
            self.rate[state] = 3.0 * worst / load
            # Transition grows with load from a positive value at no load, so the faster edge
            # scaled down in proportion to the load is a lower bound for any lighter load.
            self.edge_rate[state] = fastest[state] / load

    def _probe_edges(self, states: list[ArcState], slew: float, load: float, name: str,
                     full_companions: bool) -> dict[ArcState, tuple[float, float]]:
        """The slower and the faster output transition of each state at one point."""
        hold = 200.0 + 100.0 * load
        pending, edges = list(states), {}
        for attempt in range(MAX_DOUBLINGS + 1):
            points = [Point(state, slew, load) for state in pending]
            results = self._simulate(points, [hold] * len(points), f"{name}{attempt}", charge=False,
                                     attempt=attempt, full_companions=full_companions)
            failed = []
            for point, values in zip(points, results):
                if values is None:
                    failed.append(point.state)
                    continue
                edges[point.state] = (max(values["rise_transition"], values["fall_transition"]),
                                      min(values["rise_transition"], values["fall_transition"]))
            if not failed:
                return edges
            pending, hold = failed, hold * 2
        raise CharacterizeError("window too short after doubling three times, at half the step each time: "
                                + "; ".join(Point(s, slew, load).label(self.setup.cell) for s in pending))

    # runs

    def _simulate(self, points: list[Point], holds: list[float], name: str, charge,
                  attempt: int = 0, full_companions: bool = False) -> list[dict | None]:
        """One ngspice process over the points; None where a measurement is missing or unsettled.
        Companion outputs carry the tables' share of the load, or all of it in the probe and the
        pin run."""
        if self.stats.transients + len(points) > self.setup.cap:
            raise CharacterizeError(
                f"{self.setup.cell}: {name} would bring the count to {self.stats.transients + len(points)} "
                f"transients, past the cap of {self.setup.cap}")
        entries = []
        for run_id, (point, hold) in enumerate(zip(points, holds)):
            wants_charge = charge(point) if callable(charge) else charge
            entries.append(self._run_entry(run_id, point, hold, wants_charge, attempt, full_companions))
        output = ""
        blocks = state_blocks(entries, [point.state for point in points])
        fed = 0
        for number, (state, chunk) in enumerate(blocks):
            part = name if len(blocks) == 1 else f"{name}-{number}"
            session = self.session()

            # The first block of a session also carries the loading of the circuit.
            before = session.cpu_seconds()
            text = session.run(self.commands(chunk, part), part)
            self.stats.charge_state(state, session.cpu_seconds() - before, len(chunk))
            # ngspice skips a command it cannot apply and goes on with the old value, so a run
            # after it would look complete while it simulated another point.
            for line in text.splitlines():
                if any(sign in line for sign in SKIPPED_COMMAND):
                    raise CharacterizeError(f"{self.setup.cell}: ngspice skipped a command in {part} "
                                            f"({line.strip()}); see {self.folder / (part + '.log')}")
            output += text
            shown = fed // ROUND_CHUNK
            fed += len(chunk)
            if fed // ROUND_CHUNK > shown and fed < len(entries):
                print(f"{self.setup.cell}: {name}, {fed} of {len(entries)} transients", flush=True)
        self.stats.transients += len(points)
        self.stats.rounds += 1
        results = read_rows(output, entries, holds, self.setup.vdd, self.folder / name)
        missing = sum(row is None for row in results)
        print(f"{self.setup.cell}: {name}, {len(points)} transients, {missing} to run again", flush=True)
        return results

    def grid_points(self, state: ArcState) -> list[Point]:
        slews, loads = self.grids[(state.output, state.pin)]
        return [Point(state, slew, load) for slew in slews for load in loads]

    def points(self) -> list[Point]:
        return [point for state in self.setup.states for point in self.grid_points(state)]

    def pin_points(self) -> list[Point]:
        """The pin run: every arc state at the 20 ps ramp and its pin pair's smallest load."""
        return [Point(state, PINCAP_SLEW_PS, min(self.grids[(state.output, state.pin)][1]))
                for state in self.setup.states]

    def measure(self, points: list[Point], name: str, charge) -> dict[Point, dict]:
        """Simulate the points, doubling the window and halving the step of those that miss, at most three times."""
        done: dict[Point, dict] = {}
        pending = list(points)
        holds = [self.hold_ps(point) for point in pending]
        for attempt in range(MAX_DOUBLINGS + 1):
            results = self._simulate(pending, holds, f"{name}{attempt}", charge=charge, attempt=attempt)
            failed, failed_holds = [], []
            for point, hold, row in zip(pending, holds, results):
                if row is None:
                    failed.append(point)
                    failed_holds.append(hold * 2)
                else:
                    done[point] = row
            if not failed:
                return done
            pending, holds = failed, failed_holds
        raise CharacterizeError("measurement missing after doubling the window three times, at half the step each time: "
                                + "; ".join(p.label(self.setup.cell) for p in pending))

    def run(self) -> tuple[pd.DataFrame, pd.DataFrame]:
        """Probe, grid and interval check, all in the cell's one ngspice process."""
        try:
            self.probe()
            if not self.setup.pins_only:
                self.done.update(self.measure(self.points(), "grid", charge=False))

            # before the interval check, so that its rounds see the pin run under the count cap
            self.pins = self.measure(self.pin_points(), "pins", charge=True)
            if self.setup.check and not self.setup.pins_only:
                self.interval_check()
        except BaseException:
            if self.spice is not None:
                self.spice.kill()
            raise
        self.close()
        self.stats.grid_points = len(self.done)
        return self._frames(self.done)

    def _frames(self, done: dict[Point, dict]) -> tuple[pd.DataFrame, pd.DataFrame]:
        rows, caps = [], []
        points = self.pin_points() if self.setup.pins_only else self.points()
        for point in points:
            row = (self.pins if self.setup.pins_only else done)[point]
            state = point.state
            rows.append({
                "cell": self.setup.cell, "output": state.output, "pin": state.pin, "when": state.when,
                "sdf_cond": state.sdf_cond, "sense": state.sense, "slew_ps": point.slew, "load_ff": point.load,
                "cell_rise": row["cell_rise"], "cell_fall": row["cell_fall"],
                "rise_transition": row["rise_transition"], "fall_transition": row["fall_transition"],
                "hold_ps": row["hold_ps"],
            })
        for point in self.pin_points():
            row, state = self.pins[point], point.state
            caps.append({"cell": self.setup.cell, "pin": state.pin, "output": state.output, "when": state.when,
                         "slew_ps": point.slew, "load_ff": point.load,
                         **{column: row[column] for column in pincap_columns()}})
        return pd.DataFrame(rows), pd.DataFrame(caps)

def final_rows(checks: pd.DataFrame) -> pd.DataFrame:
    return checks[checks["final"].astype(bool)] if len(checks) else checks


def check_line(checks: pd.DataFrame, rounds: int) -> str:
    """One line that travels with the cell's Liberty and says how its grid was checked."""
    final = final_rows(checks)
    if final.empty:
        raise CharacterizeError("the interval check judged no point, so the grid is unchecked")
    return (f"{CHECK_PREFIX} worst {final['ratio'].max():.3f} of the bound over {len(final)} "
            f"judged values, check rounds {rounds}")


def write_results(folder: Path, characterizer: Characterizer, measures: pd.DataFrame,
                  pincaps: pd.DataFrame, committed_check: str | None = None, grid_only: bool = False) -> None:
    """The run's figures; a run on a committed grid carries that grid's check line, and a run
    stopped after its grid carries none."""
    folder.mkdir(parents=True, exist_ok=True)
    stats = characterizer.stats
    checks = characterizer.interval_frame()
    measures.to_csv(folder / "measure.csv", index=False, float_format="%.6g")
    pincaps.to_csv(folder / "pincap.csv", index=False, float_format="%.6g")
    checks.to_csv(folder / "interval.csv", index=False, float_format="%.6g")
    final = final_rows(checks)
    if grid_only:
        committed_check = None
    elif not characterizer.setup.check and not (committed_check or "").startswith(CHECK_PREFIX):
        raise CharacterizeError(f"a run on a committed grid needs that grid's check line, got {committed_check!r}")
    (folder / "stats.json").write_text(json.dumps({
        "transients": stats.transients, "grid_points": stats.grid_points, "rounds": stats.rounds,
        "check_rounds": stats.check_rounds, "processes": stats.processes, "cap": characterizer.setup.cap,
        "cpu_seconds": round(stats.cpu_seconds, 2), "wall_seconds": round(stats.wall_seconds, 2),
        "states": {key: {"cpu_seconds": round(entry["cpu_seconds"], 2), "transients": entry["transients"]}
                   for key, entry in sorted(stats.states.items())},
        "interval_check": (check_line(checks, stats.check_rounds) if characterizer.setup.check
                           else committed_check),
        "worst_ratio": round(float(final["ratio"].max()), 4) if len(final) else None,
        "misses": int((final["ratio"] > 1.0).sum()) if len(final) else 0,
        "grids": {f"{pin}->{output}": [list(slews), list(loads)]
                  for (output, pin), (slews, loads) in sorted(characterizer.grids.items())},
    }, indent=1) + "\n")
