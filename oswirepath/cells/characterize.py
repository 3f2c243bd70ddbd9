"""NLDM characterisation of one cell in one ngspice process."""

from __future__ import annotations

import json
import os
import resource
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from .. import tools
from . import interval
from .arcs import ArcState, arc_states, worst_of
from .header import CHECK_PREFIX, CellFacts, HeaderFacts
from .liberty import QUANTITIES
from .tables import Table, lookup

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

# What ngspice prints where a piped command did not take.
SKIPPED_COMMAND = ("skipped", "no such command", "not found, command")

# Transients per cell, probes, doublings and interval checks included.
COUNT_CAP = {"AOI22xp33": 3000, "FAx1": 4000}
COUNT_CAP_DEFAULT = 1500

Grid = tuple[tuple[float, ...], tuple[float, ...]]


class CharacterizeError(Exception):
    pass


def check_reserve(states: int) -> int:
    """Most transients one check round can take for a pin pair of this many states.

    Each table set gives at most three centres for each of its four tables, the default arc's set
    adds as many, and every centre is simulated in every state.
    """
    table_sets = states + 1 if states > 1 else 1
    return 12 * table_sets * states


def count_cap(cell: str) -> int:
    base = cell.split("_ASAP7_")[0]
    return COUNT_CAP.get(base, COUNT_CAP_DEFAULT)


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
    grids: dict[tuple[str, str], Grid] = field(default_factory=dict)
    check: bool = True
    cap: int | None = None

    def __post_init__(self):
        if not self.states:
            for output in self.facts.outputs:
                self.states.extend(arc_states(self.facts.functions[output], output))
        if self.cap is None:
            self.cap = count_cap(self.cell)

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


@dataclass
class Stats:
    transients: int = 0
    grid_points: int = 0
    rounds: int = 0
    check_rounds: int = 0
    processes: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0
    states: dict[str, dict] = field(default_factory=dict)

    def charge_state(self, state: ArcState, cpu_seconds: float, transients: int) -> None:
        entry = self.states.setdefault(state_key(state), {"cpu_seconds": 0.0, "transients": 0})
        entry["cpu_seconds"] += cpu_seconds
        entry["transients"] += transients


def state_key(state: ArcState) -> str:
    return f"{state.pin}->{state.output} {state.when}".rstrip()


CLOCK_TICKS = os.sysconf("SC_CLK_TCK")


def process_cpu_seconds(stat: str, ticks: int = CLOCK_TICKS) -> float:
    """User plus system CPU seconds from the text of /proc/PID/stat."""
    # The command name is in parentheses and may hold blanks or ")", so the fields are counted
    # from its last ")": utime and stime are then the 12th and 13th.
    head, bracket, tail = stat.rpartition(")")
    fields = tail.split()
    if not bracket or not head.strip() or len(fields) < 13:
        raise CharacterizeError(f"unparsed /proc stat line: {stat!r}")
    try:
        user, system = int(fields[11]), int(fields[12])
    except ValueError:
        raise CharacterizeError(f"garbled CPU ticks in /proc stat line: {stat!r}") from None
    if user < 0 or system < 0:
        raise CharacterizeError(f"negative CPU ticks in /proc stat line: {stat!r}")
    return (user + system) / ticks


def _environment():
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def _spice_folder(folder: Path, osdi: Path) -> Path:
    """A run folder whose .spiceinit loads the OSDI model, once ngspice is known to be there."""
    if shutil.which("ngspice") is None:
        raise CharacterizeError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    return folder


def run_ngspice(deck: str, folder: Path, name: str, osdi: Path, stats: Stats | None = None) -> str:
    """Run one deck in batch mode in its own folder and return what it printed."""
    folder = _spice_folder(folder, osdi)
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


class SpiceSession:
    """One ngspice process in pipe mode, kept for a whole cell so that the models load once.

    Each round is a block of commands ending in an echo of its own end marker; the round's output
    is everything printed up to that marker. The commands and the output of each round are kept
    in the folder as NAME.cmd and NAME.log.
    """

    CIRCUIT = "circuit.sp"

    def __init__(self, circuit: str, folder: Path, osdi: Path, stats: Stats | None = None):
        self.folder = _spice_folder(folder, osdi)
        (self.folder / self.CIRCUIT).write_text(circuit)
        self.stats = stats
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.start = time.monotonic()
        self.proc = subprocess.Popen(["ngspice", "-p", self.CIRCUIT], cwd=self.folder, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     env=_environment())
        self.closed = False
        if stats is not None:
            stats.processes += 1

    def _write(self, text: str) -> None:
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except (BrokenPipeError, ValueError, OSError):
            # ngspice has gone; the reader meets the end of its output and says so
            pass

    def run(self, commands: str, name: str) -> str:
        """Feed one round of commands and return what ngspice printed for it."""
        if self.closed:
            raise CharacterizeError(f"ngspice session in {self.folder} is closed, cannot run {name}")
        marker = f"@ end {name}"
        (self.folder / f"{name}.cmd").write_text(commands)
        # The commands go in from a thread, because ngspice prints while it reads and both pipes
        # would fill if one side waited for the other.
        writer = threading.Thread(target=self._write, args=(commands + f'echo "{marker}"\n',), daemon=True)
        writer.start()
        lines = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                break
            lines.append(line)
            if line.rstrip("\n") == marker:
                break
        writer.join()
        output = "".join(lines)
        (self.folder / f"{name}.log").write_text(output)
        if not lines or lines[-1].rstrip("\n") != marker:
            code = self.proc.wait()
            self.closed = True
            self._account()
            raise CharacterizeError(f"ngspice stopped during {name} in {self.folder} (exit {code}); "
                                    f"see {self.folder / (name + '.log')}")
        return output

    def cpu_seconds(self) -> float:
        """CPU seconds the ngspice process itself has used so far."""
        path = Path(f"/proc/{self.proc.pid}/stat")
        try:
            text = path.read_text()
        except OSError as error:
            raise CharacterizeError(f"cannot read the CPU time of ngspice in {self.folder} ({error})") from None
        return process_cpu_seconds(text)

    def _account(self) -> None:
        if self.stats is None:
            return
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.stats.cpu_seconds += ((after.ru_utime - self.before.ru_utime)
                                   + (after.ru_stime - self.before.ru_stime))
        self.stats.wall_seconds += time.monotonic() - self.start

    def kill(self) -> None:
        """Stop ngspice after a failure elsewhere, keeping that failure as the one reported."""
        if self.closed:
            return
        self.closed = True
        self.proc.kill()
        self.proc.wait()
        self._account()

    def close(self) -> None:
        """Quit ngspice; an exit other than 0 after quit fails."""
        if self.closed:
            return
        self.closed = True
        self._write("quit\n")
        try:
            self.proc.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        rest = self.proc.stdout.read()
        code = self.proc.wait()
        self._account()
        with open(self.folder / "quit.log", "w") as log:
            log.write(rest)
        if code != 0:
            raise CharacterizeError(f"ngspice in {self.folder} exited {code} on quit; see {self.folder / 'quit.log'}")


MEASURES = ("d1", "t1", "s1", "d2", "t2", "s2", "q1", "q2")


def parse_results(output: str) -> dict[int, dict[str, float | None]]:
    """Read the '@ ID name value ...' lines; a measurement that failed has no value."""
    results = {}
    for line in output.splitlines():
        if not line.startswith("@ ") or line.split()[:2] == ["@", "end"]:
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


class Characterizer:
    def __init__(self, setup: Setup, folder: Path):
        self.setup = setup
        self.folder = Path(folder)
        self.stats = Stats()
        self.rate: dict[ArcState, float] = {}
        self.edge_rate: dict[ArcState, float] = {}
        self.grids: dict[tuple[str, str], Grid] = dict(setup.grids)
        self.done: dict[Point, dict] = {}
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

    def _run_entry(self, run_id: int, point: Point, hold: float, charge: bool, attempt: int = 0) -> dict:
        setup, header, state = self.setup, self.setup.header, point.state
        step = self.step(point, attempt)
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
        """Output transition at the largest load and the fastest ramp sets each state's window."""
        load = max(max(loads) for _, loads in self.grids.values())
        slew = min(min(slews) for slews, _ in self.grids.values())
        hold = 200.0 + 100.0 * load
        pending = list(self.setup.states)
        for attempt in range(MAX_DOUBLINGS + 1):
            points = [Point(state, slew, load) for state in pending]
            results = self._simulate(points, [hold] * len(points), f"probe{attempt}", charge=False,
                                     attempt=attempt)
            failed = []
            for point, values in zip(points, results):
                if values is None:
                    failed.append(point.state)
                    continue
                worst = max(values["rise_transition"], values["fall_transition"])
                self.rate[point.state] = 3.0 * worst / load
                # Transition grows with load from a positive value at no load, so the faster edge
                # scaled down in proportion to the load is a lower bound for any lighter load.
                fastest = min(values["rise_transition"], values["fall_transition"])
                self.edge_rate[point.state] = fastest / load
            if not failed:
                return
            pending, hold = failed, hold * 2
        raise CharacterizeError("window too short after doubling three times, at half the step each time: "
                                + "; ".join(Point(s, slew, load).label(self.setup.cell) for s in pending))

    # runs

    def _simulate(self, points: list[Point], holds: list[float], name: str, charge,
                  attempt: int = 0) -> list[dict | None]:
        """One ngspice process over the points; None where a measurement is missing or unsettled."""
        if self.stats.transients + len(points) > self.setup.cap:
            raise CharacterizeError(
                f"{self.setup.cell}: {name} would bring the count to {self.stats.transients + len(points)} "
                f"transients, past the cap of {self.setup.cap}")
        entries = []
        for run_id, (point, hold) in enumerate(zip(points, holds)):
            wants_charge = charge(point) if callable(charge) else charge
            entries.append(self._run_entry(run_id, point, hold, wants_charge, attempt))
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
        raw = parse_results(output)
        self.stats.transients += len(points)
        self.stats.rounds += 1
        vdd = self.setup.vdd
        results = []
        for entry, point, hold in zip(entries, points, holds):
            values = raw.get(entry["id"])
            if values is None:
                raise CharacterizeError(f"no result line for {entry['label']} in the logs of {self.folder / name}")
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

    def grid_points(self, state: ArcState) -> list[Point]:
        slews, loads = self.grids[(state.output, state.pin)]
        return [Point(state, slew, load) for slew in slews for load in loads]

    def points(self) -> list[Point]:
        return [point for state in self.setup.states for point in self.grid_points(state)]

    def is_pincap_point(self, point: Point) -> bool:
        loads = self.grids[(point.state.output, point.state.pin)][1]
        return point.slew == PINCAP_SLEW_PS and point.load == min(loads)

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
            self.done.update(self.measure(self.points(), "grid", charge=self.is_pincap_point))
            if self.setup.check:
                self.interval_check()
        except BaseException:
            if self.spice is not None:
                self.spice.kill()
            raise
        self.close()
        self.stats.grid_points = len(self.done)
        return self._frames(self.done)

    # interval check

    def tables(self, state: ArcState) -> dict[str, Table]:
        slews, loads = self.grids[(state.output, state.pin)]
        tables = {}
        for quantity in QUANTITIES:
            values = [[self.done[Point(state, slew, load)][quantity] for load in loads] for slew in slews]
            tables[quantity] = Table(slews, loads, np.array(values))
        return tables

    def siblings(self, pair: tuple[str, str]) -> list[ArcState]:
        return [state for state in self.setup.states if (state.output, state.pin) == pair]

    def default_tables(self, pair: tuple[str, str]) -> dict[str, Table]:
        """The default arc of a pin pair: the largest state value at each grid point."""
        states = [self.tables(state) for state in self.siblings(pair)]
        slews, loads = self.grids[pair]
        return {quantity: Table(slews, loads, worst_of([tables[quantity].values for tables in states]))
                for quantity in QUANTITIES}

    def judge(self, pair, checked, round_number: int) -> list[dict]:
        """Every check point off the grid, against the pin pair's current tables and its default arc."""
        slews, loads = self.grids[pair]
        output, pin = pair
        states = self.siblings(pair)
        subjects = [(state.when, self.tables(state), {key: [row] for key, row in checked[state].items()})
                    for state in states]
        if len(states) > 1:
            # Where the states cross inside an interval the default arc's bilinear value overshoots
            # the largest state, so it is judged at the points where every state was simulated.
            common = set.intersection(*(set(checked[state]) for state in states))
            subjects.append(("default", self.default_tables(pair),
                             {key: [checked[state][key] for state in states] for key in common}))
        records = []
        for when, tables, rows in subjects:
            for (slew, load), measured in sorted(rows.items()):
                if slew in slews and load in loads:
                    continue
                for quantity, table in tables.items():
                    value = lookup(table, slew, load)
                    reference = max(row[quantity] for row in measured)
                    records.append({
                        "output": output, "pin": pin, "when": when, "quantity": quantity,
                        "round": round_number, "slew_ps": slew, "load_ff": load, "table_ps": value,
                        "ngspice_ps": reference, "error_ps": value - reference,
                        "ratio": interval.error_ratio(value, reference),
                    })
        return records

    def interval_check(self) -> None:
        """Simulate predicted worst centres, and add midpoints where a table misses, in at most four rounds."""
        checked: dict[ArcState, dict[tuple[float, float], dict]] = {state: {} for state in self.setup.states}
        pairs = sorted(self.grids)
        last: dict[tuple[str, str], list[dict]] = {}
        for round_number in range(interval.MAX_ROUNDS + 1):

            # centres predicted worst, simulated in every state of the pin pair
            wanted = []
            for pair in pairs:
                states = self.siblings(pair)
                centres = []
                for state in states:
                    for table in self.tables(state).values():
                        centres += [(centre.slew, centre.load) for centre in interval.centres_to_check(table)]
                if len(states) > 1:
                    for table in self.default_tables(pair).values():
                        centres += [(centre.slew, centre.load) for centre in interval.centres_to_check(table)]
                for state in states:
                    for slew, load in centres:
                        point = Point(state, slew, load)
                        if (slew, load) not in checked[state] and point not in wanted:
                            wanted.append(point)
            if wanted:
                for point, row in self.measure(wanted, f"check{round_number}_", charge=False).items():
                    checked[point.state][(point.slew, point.load)] = row
            self.stats.check_rounds += 1

            for pair in pairs:
                last[pair] = self.judge(pair, checked, round_number)
                self.judged += last[pair]
            if round_number == interval.MAX_ROUNDS:
                break

            # midpoints where a centre missed the trigger
            before = dict(self.grids)
            grown = self.refine(last, pairs)
            if not grown:
                break
            new_points = [point for pair in grown for state in self.siblings(pair)
                          for point in self.grid_points(state) if point not in self.done]

            # A round that would not leave room for its own check under the cap is not taken,
            # and the last judgement stands.
            reserve = sum(check_reserve(len(self.siblings(pair))) for pair in grown)
            if self.stats.transients + len(new_points) + reserve > self.setup.cap:
                self.grids = before
                print(f"{self.setup.cell}: refinement round {round_number} needs {len(new_points)} transients "
                      f"and {reserve} for its check, past the cap of {self.setup.cap}, so it is not taken",
                      flush=True)
                break
            self.done.update(self.measure(new_points, f"refine{round_number}_", charge=False))
            pairs = grown

        final = {id(record) for records in last.values() for record in records}
        for record in self.judged:
            record["final"] = id(record) in final

    def refine(self, last: dict[tuple[str, str], list[dict]], pairs) -> list[tuple[str, str]]:
        grown = []
        for pair in pairs:
            misses = [record for record in last[pair] if record["ratio"] > interval.TRIGGER]
            if not misses:
                continue
            slews, loads = self.grids[pair]
            new_slews, new_loads = set(slews), set(loads)
            blocked = False
            defaults = self.default_tables(pair) if len(self.siblings(pair)) > 1 else {}
            for record in misses:
                if record["when"] == "default":
                    table = defaults[record["quantity"]]
                else:
                    state = next(s for s in self.siblings(pair) if s.when == record["when"])
                    table = self.tables(state)[record["quantity"]]
                slew, load = interval.midpoints(table, record["slew_ps"], record["load_ff"])
                for new, axis in ((slew, new_slews), (load, new_loads)):
                    if new is None or new in axis:
                        continue
                    if len(axis) < interval.MAX_AXIS_POINTS:
                        axis.add(new)
                    else:
                        blocked = True
            if blocked:
                output, pin = pair
                print(f"{self.setup.cell}: {pin}->{output} has an axis at {interval.MAX_AXIS_POINTS} points, "
                      f"so a midpoint was not added", flush=True)
            grid = (tuple(sorted(new_slews)), tuple(sorted(new_loads)))
            if grid != (slews, loads):
                self.grids[pair] = grid
                grown.append(pair)
        return grown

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

    def interval_frame(self) -> pd.DataFrame:
        columns = ["output", "pin", "when", "quantity", "round", "slew_ps", "load_ff", "table_ps",
                   "ngspice_ps", "error_ps", "ratio", "final"]
        return pd.DataFrame(self.judged, columns=columns)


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
