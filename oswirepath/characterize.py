"""NLDM characterisation of one cell in one ngspice process."""

from __future__ import annotations

import json
import os
import resource
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
import pandas as pd

from .arcs import ArcState, arc_states
from .header import CellFacts, HeaderFacts

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# A settled output lies within this share of the swing from its rail.
SETTLE_SHARE = 0.02
MAX_DOUBLINGS = 3
START_PS = 10.0
PINCAP_SLEW_PS = 20.0


class CharacterizeError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    state: ArcState
    slew: float
    load: float

    def label(self, cell: str) -> str:
        when = self.state.when or "no side inputs"
        return (f"{cell} arc {self.state.pin}->{self.state.output} state {when} "
                f"point slew {self.slew:g} ps load {self.load:g} fF")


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

    def __post_init__(self):
        if not self.states:
            for output in self.facts.outputs:
                self.states.extend(arc_states(self.facts.functions[output], output))

    @property
    def vdd(self) -> float:
        return self.header.voltage


@dataclass
class Stats:
    transients: int = 0
    rounds: int = 0
    processes: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0


def _environment():
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_ngspice(deck: str, folder: Path, name: str, osdi: Path, stats: Stats | None = None) -> str:
    """Run one deck in batch mode in its own folder and return what it printed."""
    if shutil.which("ngspice") is None:
        raise CharacterizeError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, env=_environment())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(output)
    if stats is not None:
        stats.processes += 1
        stats.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        stats.wall_seconds += time.monotonic() - start
    if proc.returncode != 0 or "@ end" not in output:
        raise CharacterizeError(f"ngspice failed on {folder / path.name} (exit {proc.returncode}); "
                                f"see {folder / (name + '.log')}")
    return output


MEASURES = ("d1", "t1", "s1", "d2", "t2", "s2", "q1", "q2")


def parse_results(output: str) -> dict[int, dict[str, float | None]]:
    """Read the '@ ID name value ...' lines; a measurement that failed has no value."""
    results = {}
    for line in output.splitlines():
        if not line.startswith("@ ") or line.strip() == "@ end":
            continue
        words = line.split()[1:]
        try:
            run_id = int(words[0])
        except ValueError:
            raise CharacterizeError(f"unparsed result line: {line!r}") from None
        values: dict[str, float | None] = {}
        name = None
        for word in words[1:]:
            if word in MEASURES:
                name = word
                values[name] = None
                continue
            if name is None or values[name] is not None:
                raise CharacterizeError(f"unparsed result line: {line!r}")
            try:
                values[name] = float(word)
            except ValueError:
                raise CharacterizeError(f"garbled value {word!r} for {name} in {line!r}") from None
        results[run_id] = values
    return results


def _environment_template() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                              keep_trailing_newline=True)


def step_ps(slew: float) -> float:
    """Largest time step: 2 ps, finer for the fastest ramps."""
    return min(2.0, max(0.2, slew / 0.8 / 20.0))


class Characterizer:
    def __init__(self, setup: Setup, folder: Path):
        self.setup = setup
        self.folder = Path(folder)
        self.stats = Stats()
        self.rate: dict[ArcState, float] = {}
        self.template = _environment_template().get_template("characterize.sp")

    # deck

    def _run_entry(self, run_id: int, point: Point, hold: float, charge: bool) -> dict:
        setup, header, state = self.setup, self.setup.header, point.state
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
        loads = {output: (point.load if output == state.output else 0.0) for output in setup.facts.outputs}
        return {
            "id": run_id, "label": point.label(setup.cell), "pin": state.pin, "output": state.output,
            "slew_ps": f"{point.slew:g}", "hold_ps": f"{hold:.6g}", "loads": {k: f"{v:g}" for k, v in loads.items()},
            "low": {k: f"{v:g}" for k, v in low.items()}, "high": {k: f"{v:g}" for k, v in high.items()},
            "step_ps": f"{step_ps(point.slew):g}", "stop_ps": f"{stop_ps:.6g}", "second_ps": f"{second_ps:.6g}",
            "input_rise": f"{vdd * header.input_threshold_pct_rise / 100.0:g}",
            "input_fall": f"{vdd * header.input_threshold_pct_fall / 100.0:g}",
            "first": first, "second": second,
            "output_first": f"{out_mid(first):g}", "output_second": f"{out_mid(second):g}",
            "slew_first": [f"{v:g}" for v in slew_pair(first)],
            "slew_second": [f"{v:g}" for v in slew_pair(second)],
            "charge": charge,
        }

    def deck(self, entries: list[dict]) -> str:
        setup = self.setup
        return self.template.render(
            cell=setup.cell, models=setup.models, netlist=setup.netlist, temp=f"{setup.header.temperature:g}",
            vdd=f"{setup.vdd:g}", start_ps=f"{START_PS:g}", outputs=list(setup.facts.outputs),
            inputs=list(setup.facts.inputs), ports=[p.lower() for p in setup.ports], runs=entries)

    # windows

    def hold_ps(self, point: Point) -> float:
        tr = point.slew / 0.8
        return 50.0 + 0.25 * tr + self.rate[point.state] * point.load

    def probe(self):
        """Output transition at the largest load and the fastest ramp sets each state's window."""
        load, slew = max(self.setup.loads), min(self.setup.slews)
        hold = 200.0 + 100.0 * load
        pending = list(self.setup.states)
        for attempt in range(MAX_DOUBLINGS + 1):
            points = [Point(state, slew, load) for state in pending]
            results = self._simulate(points, [hold] * len(points), f"probe{attempt}", charge=False)
            failed = []
            for point, values in zip(points, results):
                if values is None:
                    failed.append(point.state)
                    continue
                worst = max(values["rise_transition"], values["fall_transition"])
                self.rate[point.state] = 3.0 * worst / load
            if not failed:
                return
            pending, hold = failed, hold * 2
        raise CharacterizeError("window too short after doubling three times: "
                                + "; ".join(Point(s, slew, load).label(self.setup.cell) for s in pending))

    # runs

    def _simulate(self, points: list[Point], holds: list[float], name: str, charge) -> list[dict | None]:
        """One ngspice process over the points; None where a measurement is missing or unsettled."""
        entries = []
        for run_id, (point, hold) in enumerate(zip(points, holds)):
            wants_charge = charge(point) if callable(charge) else charge
            entries.append(self._run_entry(run_id, point, hold, wants_charge))
        output = run_ngspice(self.deck(entries), self.folder, name, self.setup.osdi, self.stats)
        raw = parse_results(output)
        self.stats.transients += len(points)
        self.stats.rounds += 1
        vdd = self.setup.vdd
        results = []
        for entry, point, hold in zip(entries, points, holds):
            values = raw.get(entry["id"])
            if values is None:
                raise CharacterizeError(f"no result line for {entry['label']} in {self.folder / name}.log")
            needed = ["d1", "t1", "s1", "d2", "t2", "s2"] + (["q1", "q2"] if entry["charge"] else [])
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
                row["rise_capacitance"] = -values["q1"] / vdd * 1e15
                row["fall_capacitance"] = values["q2"] / vdd * 1e15
            results.append(row)
        missing = sum(row is None for row in results)
        print(f"{self.setup.cell}: {name}, {len(points)} transients, {missing} to run again", flush=True)
        return results

    def points(self) -> list[Point]:
        return [Point(state, slew, load) for state in self.setup.states
                for slew in self.setup.slews for load in self.setup.loads]

    def is_pincap_point(self, point: Point) -> bool:
        return point.slew == PINCAP_SLEW_PS and point.load == min(self.setup.loads)

    def run(self) -> tuple[pd.DataFrame, pd.DataFrame]:
        if PINCAP_SLEW_PS not in self.setup.slews:
            raise CharacterizeError(f"{self.setup.cell}: slew axis lacks the {PINCAP_SLEW_PS:g} ps pin capacitance ramp")
        self.probe()
        pending = self.points()
        holds = [self.hold_ps(point) for point in pending]
        done: dict[Point, dict] = {}
        for attempt in range(MAX_DOUBLINGS + 1):
            results = self._simulate(pending, holds, f"grid{attempt}", charge=self.is_pincap_point)
            failed, failed_holds = [], []
            for point, hold, row in zip(pending, holds, results):
                if row is None:
                    failed.append(point)
                    failed_holds.append(hold * 2)
                else:
                    done[point] = row
            if not failed:
                break
            pending, holds = failed, failed_holds
        else:
            raise CharacterizeError("measurement missing after doubling the window three times: "
                                    + "; ".join(p.label(self.setup.cell) for p in pending))
        return self._frames(done)

    def _frames(self, done: dict[Point, dict]) -> tuple[pd.DataFrame, pd.DataFrame]:
        rows, caps = [], []
        for point in self.points():
            row = done[point]
            state = point.state
            rows.append({
                "cell": self.setup.cell, "output": state.output, "pin": state.pin, "when": state.when,
                "sdf_cond": state.sdf_cond, "sense": state.sense, "slew_ps": point.slew, "load_ff": point.load,
                "cell_rise": row["cell_rise"], "cell_fall": row["cell_fall"],
                "rise_transition": row["rise_transition"], "fall_transition": row["fall_transition"],
                "hold_ps": row["hold_ps"],
            })
            if "rise_capacitance" in row:
                caps.append({"cell": self.setup.cell, "pin": state.pin, "output": state.output, "when": state.when,
                             "slew_ps": point.slew, "load_ff": point.load,
                             "rise_capacitance": row["rise_capacitance"],
                             "fall_capacitance": row["fall_capacitance"]})
        return pd.DataFrame(rows), pd.DataFrame(caps)


def write_results(folder: Path, measures: pd.DataFrame, pincaps: pd.DataFrame, stats: Stats, grid) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    measures.to_csv(folder / "measure.csv", index=False, float_format="%.6g")
    pincaps.to_csv(folder / "pincap.csv", index=False, float_format="%.6g")
    (folder / "stats.json").write_text(json.dumps({
        "transients": stats.transients, "rounds": stats.rounds, "processes": stats.processes,
        "cpu_seconds": round(stats.cpu_seconds, 2), "wall_seconds": round(stats.wall_seconds, 2),
        "slews": list(grid[0]), "loads": list(grid[1]),
    }, indent=1) + "\n")


def pin_capacitance(pincaps: pd.DataFrame, pin: str) -> tuple[float, float]:
    """Largest rise and fall charge over swing of a pin across its side states."""
    if "pin" not in pincaps.columns:
        raise CharacterizeError(f"no pin capacitance measured for {pin}: the table has no pin column")
    rows = pincaps[pincaps["pin"] == pin]
    if rows.empty:
        raise CharacterizeError(f"no pin capacitance measured for {pin}")
    values = rows[["rise_capacitance", "fall_capacitance"]].to_numpy(dtype=float)
    if np.isnan(values).any() or (values <= 0).any():
        raise CharacterizeError(f"pin capacitance of {pin} missing or not positive: {values.tolist()}")
    return float(values[:, 0].max()), float(values[:, 1].max())
