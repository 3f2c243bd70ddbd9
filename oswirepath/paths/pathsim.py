"""Playback of a timed path in ngspice: the write_path_spice deck, rewritten and measured at every pin."""

from __future__ import annotations

import math
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..cells.netlist import NetlistError, read_subckts
from ..tools import finite_number
from .designs import INPUT_PORT, OUTPUT_PORT, Design
from .spef import Network, Wire
from .sta import Point

STEP_PS = 1.0
LIMIT_PS = 2.0
STOP_MARGIN_PS = 200.0
# slew is measured from 10 to 90%, so the ramp spans the slew over 0.8
RAMP_SHARE = 0.8
RAMP_MATCH_PS = 0.01
LEVEL_MATCH_V = 1e-3
NUMERICAL_STOP = "timestep too small"

_TRAN = re.compile(r"^\.tran\s+\S+\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)
_PRINT = re.compile(r"^\.print\s.*$", re.MULTILINE | re.IGNORECASE)
_END = re.compile(r"^\.end\s*$", re.MULTILINE | re.IGNORECASE)
_SOURCE = re.compile(r"^v\S*\s+" + INPUT_PORT + r"\s+0\s+pwl\(\s*\n((?:\+.*\n)+?)\+\)", re.MULTILINE | re.IGNORECASE)
_PAIR = re.compile(r"^\+\s*(\S+)\s+(\S+)\s*$")
_MEASURE = re.compile(r"^\s*((arrival|early|late)(\d+))\s*=\s*(\S+)", re.MULTILINE)
SLEW_SHARES = (0.1, 0.9)


class PlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Playback:
    """SPICE arrivals in ps at every pin of the path, from the input port's 50% crossing, and the
    slew at every pin."""

    arrivals: dict[str, float]
    slews: dict[str, float]
    runs: int
    cpu_s: float
    retried: bool
    vdd: float
    temp_c: float

    @property
    def arrival_ps(self) -> float:
        return self.arrivals[OUTPUT_PORT]


def _number(text: str, where: str) -> float:
    return finite_number(text, where, PlaybackError)


def input_ramp(text: str, where: str) -> list[tuple[float, float]]:
    """The PWL points of the input port's source, in ps and V."""
    found = _SOURCE.findall(text)
    if len(found) != 1:
        raise PlaybackError(f"{where}: {len(found)} PWL sources on {INPUT_PORT}, need one")
    points = []
    for line in found[0].splitlines():
        match = _PAIR.match(line)
        if match is None:
            raise PlaybackError(f"{where}: unreadable PWL point {line!r}")
        points.append((_number(match.group(1), f"{where} PWL time") * 1e12,
                       _number(match.group(2), f"{where} PWL level")))
    return points


def check_ramp(points: list[tuple[float, float]], transition_ps: float, edge: str, vdd: float, where: str) -> None:
    """The source must be one straight ramp over the input transition, in the start edge's sense."""
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    if len(points) < 2 or points[0] != (0.0, start) or abs(points[1][1] - end) > LEVEL_MATCH_V \
            or any(abs(level - end) > LEVEL_MATCH_V for _, level in points[1:]):
        raise PlaybackError(f"{where}: the input source {points} is no {edge} ramp from {start} to {end} V")
    ramp = points[1][0] - points[0][0]
    if abs(ramp - transition_ps / RAMP_SHARE) > RAMP_MATCH_PS:
        raise PlaybackError(f"{where}: the input ramp takes {ramp:.4f} ps, the transition of {transition_ps:g} ps "
                            f"needs {transition_ps / RAMP_SHARE:.4f} ps")


def stage_sources(text: str, where: str) -> dict[str, dict[str, float]]:
    """The DC level of each tied input of each gate, as the deck's stage subcircuits give them."""
    levels: dict[str, dict[str, float]] = {}
    for block in re.findall(r"^\.subckt stage\d+ .*?^\.ends", text, re.MULTILINE | re.DOTALL):
        gate = re.search(r"^\* Gate (\S+) ", block, re.MULTILINE)
        if gate is None:
            continue
        instance = gate.group(1)
        sources = levels.setdefault(instance, {})
        for node, level in re.findall(r"^v\d+\s+" + re.escape(instance) + r"/(\S+)\s+0\s+(\S+)\s*$", block,
                                      re.MULTILINE):
            sources[node] = _number(level, f"{where} source {instance}/{node}")
    return levels


def check_side_inputs(text: str, design: Design, vdd: float, where: str) -> None:
    """Every side input sits at the level of the stage's state (OpenSTA issue 474 ties XOR side
    inputs without regard to the arc)."""
    levels = stage_sources(text, where)
    for stage in design.stages:
        tied = levels.get(stage.instance)
        if tied is None:
            raise PlaybackError(f"{where}: the deck has no gate {stage.instance}")
        for pin, level in stage.side:
            if pin not in tied:
                raise PlaybackError(f"{where}: {stage.instance}/{pin} has no source in the deck")
            if abs(tied[pin] - level * vdd) > LEVEL_MATCH_V:
                raise PlaybackError(f"{where}: {stage.instance}/{pin} is tied to {tied[pin]:g} V, the stage's state "
                                    f"{stage.when} needs {level * vdd:g} V")


def _node(node: str, wire: Wire) -> str:
    """A node of our network as the deck names it: a pin as INSTANCE/PIN, an inner node as it is."""
    for end in (wire.driver, wire.receiver):
        if node == end.node:
            return f"{end.instance}/{end.pin}"
    return node


def add_spares(text: str, design: Design, spares: list[tuple[Wire, Network]], ports: dict[str, list[str]],
               vdd: float, where: str) -> str:
    """The deck with each spare output's copy of the used output's wire and its receiving INVx1,
    which write_path_spice leaves out, written into the stage of the gate that drives it."""
    for wire, parasitics in spares:
        instance, pin, cell = wire.driver.instance, wire.driver.pin, wire.receiver.cell
        blocks = [match for match in re.finditer(r"^\.subckt stage\d+ .*?^\.ends", text, re.MULTILINE | re.DOTALL)
                  if re.search(r"^\* Gate " + re.escape(instance) + r" ", match.group(0), re.MULTILINE)]
        if len(blocks) != 1:
            raise PlaybackError(f"{where}: {len(blocks)} stages of gate {instance}, need one for its spare {pin}")
        block = blocks[0]
        gate = re.search(r"^x" + re.escape(instance) + r"\s+(.*)$", block.group(0), re.MULTILINE)
        if gate is None or f"{instance}/{pin}" not in gate.group(1).split():
            raise PlaybackError(f"{where}: the deck's gate {instance} has no {instance}/{pin} node")
        # the spare node must be left floating, or the copy would load it a second time
        users = [line for line in text.splitlines() if f"{instance}/{pin}" in line.split()[1:]]
        if len(users) != 1:
            raise PlaybackError(f"{where}: {instance}/{pin} is on {len(users)} elements of the deck, a spare output "
                                f"is on its gate alone")
        if cell not in ports:
            raise PlaybackError(f"{where}: the deck's subcircuits have no {cell} for the spare {wire.net}")
        receiver = wire.receiver.instance
        lines = [f"* Spare output {instance}/{pin}: a copy of the used output's wire, {wire.group} "
                 f"{wire.length_um:g} um, into {receiver} (added by {__name__})"]
        lines += [f"r{wire.net}_{index} {_node(start, wire)} {_node(end, wire)} {ohms:.6e}"
                  for index, (start, end, ohms) in enumerate(parasitics.resistors, 1)]
        charged = [(node, femto) for node, femto in parasitics.capacitance.items() if femto != 0.0]
        lines += [f"c{wire.net}_{index} {_node(node, wire)} 0 {femto * 1e-15:.6e}"
                  for index, (node, femto) in enumerate(charged, 1)]
        nodes = [f"{receiver}/{port}" for port in ports[cell]]
        lines += [f"x{receiver} {' '.join(nodes)} {cell}",
                  f"v{receiver}_vss {receiver}/VSS 0 0", f"v{receiver}_vdd {receiver}/VDD 0 {vdd:g}"]
        if f"{receiver}/{wire.receiver.pin}" not in nodes or f"{receiver}/VDD" not in nodes \
                or f"{receiver}/VSS" not in nodes:
            raise PlaybackError(f"{where}: {cell} has no {wire.receiver.pin}, VDD and VSS ports")
        end = block.end() - len(".ends")
        text = text[:end] + "\n".join(lines) + "\n" + text[end:]
    return text


def stop_ps(arrival_ps: float) -> float:
    return math.ceil(2 * arrival_ps + STOP_MARGIN_PS)


def rewrite(text: str, points: list[Point], design: Design, vdd: float, temp_c: float, arrival_ps: float,
            limit_ps: float = LIMIT_PS, gear: bool = False, slew_shares: tuple[float, float] = SLEW_SHARES) -> str:
    """The deck with our transient, temperature, solver and port load, and at every path pin the
    50% crossing and the two slew thresholds in the edge STA reported."""
    where = design.name
    if len(_TRAN.findall(text)) != 1 or len(_END.findall(text)) != 1:
        raise PlaybackError(f"{where}: the deck needs one .tran and one .end")
    check_ramp(input_ramp(text, where), points[0].slew_ps, points[0].edge, vdd, where)
    check_side_inputs(text, design, vdd, where)

    # write_path_spice leaves port loads out and sets no temperature, so ngspice would run at 27 C
    head = [f".temp {temp_c:g}", ".option klu"]
    if gear:
        head.append(".option method=gear")
    head += [f".tran {STEP_PS:g}p {stop_ps(arrival_ps):g}p 0 {limit_ps:g}p",
             f"cport_load {OUTPUT_PORT} 0 {design.output_load_ff!r}f"]
    text = _TRAN.sub("\n".join(head), text)
    text = _PRINT.sub("", text)
    measures = []
    for index, point in enumerate(points):
        first, second = slew_shares if point.edge == "rise" else slew_shares[::-1]
        measures += [f".meas tran arrival{index} when v({point.pin})={vdd / 2:g} {point.edge}=1",
                     f".meas tran early{index} when v({point.pin})={vdd * first:g} {point.edge}=1",
                     f".meas tran late{index} when v({point.pin})={vdd * second:g} {point.edge}=1"]
    return _END.sub("\n".join(measures) + "\n.end", text)


def _measured(output: str, points: list[Point], kind: str, where: str) -> list[float]:
    """One measurement of each pin in ps; a missing, repeated or garbled one fails."""
    found: dict[int, float] = {}
    for name, found_kind, number, value in _MEASURE.findall(output):
        if found_kind != kind:
            continue
        index = int(number)
        if index >= len(points):
            raise PlaybackError(f"{where}: measurement {name} names no pin of the path")
        if index in found:
            raise PlaybackError(f"{where}: measurement {name} printed twice")
        found[index] = _number(value, f"{where} {kind} at {points[index].pin}") * 1e12
    missing = [point for index, point in enumerate(points) if index not in found]
    if missing:
        what = "crossing" if kind == "arrival" else f"{kind} slew threshold"
        raise PlaybackError(f"{where}: no {missing[0].edge} {what} measured at {missing[0].pin}")
    return [found[index] for index in range(len(points))]


def parse_arrivals(output: str, points: list[Point], where: str) -> dict[str, float]:
    """Arrival at each pin in ps from the input port's crossing."""
    if points[0].pin != INPUT_PORT:
        raise PlaybackError(f"{where}: the path starts at {points[0].pin}, not at {INPUT_PORT}")
    times = _measured(output, points, "arrival", where)
    return {point.pin: moment - times[0] for point, moment in zip(points, times)}


def parse_slews(output: str, points: list[Point], where: str) -> dict[str, float]:
    """Slew at each pin in ps, between the thresholds in the edge's order."""
    early, late = _measured(output, points, "early", where), _measured(output, points, "late", where)
    slews = {point.pin: second - first for point, first, second in zip(points, early, late)}
    wrong = [pin for pin, slew in slews.items() if slew <= 0]
    if wrong:
        raise PlaybackError(f"{where}: the slew thresholds at {wrong[0]} cross out of order")
    return slews


def _run(deck: Path) -> tuple[str, int, float]:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(output)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return output, done.returncode, cpu


@dataclass(frozen=True)
class Run:
    output: str
    runs: int
    cpu_s: float
    retried: bool


def run_transient(deck_for, folder: Path, name: str, osdi: Path, where: str, limit_ps: float = LIMIT_PS,
                  log=print) -> Run:
    """Run the deck that deck_for(limit_ps, gear) writes, in its own folder. A numerical stop runs
    once more with Gear and half the limit, and the retry is logged; an ngspice error or a second
    stop fails."""
    if shutil.which("ngspice") is None:
        raise PlaybackError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")

    runs, cpu, retried = 0, 0.0, False
    for limit, gear in ((limit_ps, False), (limit_ps / 2, True)):
        path = folder / (f"{name}_gear.sp" if gear else f"{name}.sp")
        path.write_text(deck_for(limit, gear))
        output, status, seconds = _run(path)
        runs, cpu = runs + 1, cpu + seconds
        stopped = NUMERICAL_STOP in output.lower()
        if not (stopped and not gear):
            break
        log(f"  {where}: ngspice stopped on a time step too small, run again with Gear and a "
            f"{limit_ps / 2:g} ps limit")
        retried = True

    if status != 0 or stopped:
        first = next((line.strip() for line in output.splitlines() if NUMERICAL_STOP in line.lower()),
                     f"exit {status}")
        raise PlaybackError(f"{where}: ngspice failed on {path}: {first}")
    # a failed measurement is reported with its pin when the arrivals are read
    errors = [line.strip() for line in output.splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE)
              and not re.match(r"\s*error: measure\b", line, re.IGNORECASE)]
    if errors:
        raise PlaybackError(f"{where}: ngspice printed {errors[0]!r} on {path}")
    return Run(output, runs, cpu, retried)


def play(deck: Path, subckt: Path, points: list[Point], design: Design, vdd: float, temp_c: float,
         arrival_ps: float, folder: Path, osdi: Path, log=print, limit_ps: float = LIMIT_PS,
         slew_shares: tuple[float, float] = SLEW_SHARES, spares: list[tuple[Wire, Network]] = ()) -> Playback:
    """Run the rewritten deck, with the spare outputs' copies added, in its own folder beside a copy
    of its subcircuits."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(deck).read_text()
    given = sorted((wire.net, wire.driver.instance, wire.driver.pin) for wire, _ in spares)
    wanted = sorted((spare.net, spare.instance, spare.output) for spare in design.spares)
    if given != wanted:
        raise PlaybackError(f"{design.name}: spare networks {[net for net, _, _ in given]} are not those of the "
                            f"spare outputs {[net for net, _, _ in wanted]}")
    if spares:
        try:
            ports = {name: subckt.ports for name, subckt in read_subckts(Path(subckt).read_text()).items()}
        except (OSError, UnicodeDecodeError, NetlistError) as error:
            raise PlaybackError(f"{subckt}: cannot read ({error})") from None
        text = add_spares(text, design, list(spares), ports, vdd, design.name)
        Path(deck).with_name(Path(deck).stem + "_spares.sp").write_text(text)
    if Path(subckt).resolve() != (folder / Path(subckt).name).resolve():
        shutil.copy(subckt, folder / Path(subckt).name)
    run = run_transient(lambda limit, gear: rewrite(text, points, design, vdd, temp_c, arrival_ps, limit, gear,
                                                    slew_shares),
                        folder, "playback", osdi, design.name, limit_ps, log)
    where = f"{design.name} ({folder})"
    return Playback(parse_arrivals(run.output, points, where), parse_slews(run.output, points, where), run.runs,
                    run.cpu_s, run.retried, vdd, temp_c)
