"""Single-stage bench: one driver arc into a wire of one layer group, ending on the receiving cell's
real pin or on a capacitor that stands for it."""

from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import tools
from ..paths import spef, wires
from .arcs import ArcError, ArcState, loaded_with, sense_in_state
from .header import HeaderFacts, read_header, read_pins
from .kit import Kit, find_kit, split_cell_name
from .measure import (FIRST_STEP_PS, MAX_DOUBLINGS, RAMP_SEGMENTS, SETTLE_SHARE, START_PS, STEP_CAP_PS,
                      result_lines, step_ps, tran_stop_ps)
from .netlist import simulated_cell
from .session import SKIPPED_COMMAND, CharacterizeError, SpiceSession

# pi sections of every metal piece, at every length
SECTIONS = 20

REAL = "real"
CAPACITOR = "capacitor"
ENDS = (REAL, CAPACITOR)

# Window of one edge: its ramp, a margin, and enough dominant time constants of the stage for the
# receiving pin to settle to PIN_SETTLE_SHARE. The constant is estimated from the wire, a guessed
# pin, and a drive resistance that no path cell is weaker than: the weakest, NAND2xp33 R, gains
# 12.1 ps of delay per fF at its fastest ramp in its committed tables, some 17.5 kohm.
HOLD_BASE_PS = 50.0
DRIVE_KOHM = 18.0
PIN_GUESS_FF = 1.0

# The second edge starts from what the first one left on the wire. With the receiving pin 1.5% of
# the swing short of its rail, INVx1 R into FAx1 R over 200 um of m2m3 at rho5 gave a second-edge
# wire delay 1.2% short, and at 0.26% it was 0.18% short.
PIN_SETTLE_SHARE = 0.0025
SETTLE_TAUS = math.log(1 / PIN_SETTLE_SHARE)

# room left over the time constant that the real pin's slowest edge gives the capacitor's windows
SCALE_MARGIN = 1.25

# Most time steps per window: a long window belongs to a slow stage, where the step limit can grow to
# the characteriser's cap. INVx1 R into FAx1 R over 200 um of m2m3 at rho5 moved by 0.04 ps at most
# between a 2 ps and a 5 ps limit.
WINDOW_STEPS = 400

# Readback of the wire and end capacitor, against six significant digits from ngspice's echo.
READBACK_TOLERANCE = 1e-5

# what ngspice prints where alterparam has no deck to edit
NO_DECK = "No internal deck"

FIGURES = ("gate_ps", "driver_slew_ps", "wire_ps", "receive_slew_ps", "total_ps")
MEASURES = ("g", "ds", "w", "rs", "t", "s", "p")
TOTALS = ("wr", "wc", "ce")


class StageError(CharacterizeError):
    pass


def _levels(side, where: str) -> tuple[tuple[str, int], ...]:
    pairs = sorted(dict(side).items())
    for name, level in pairs:
        if isinstance(level, bool) or level not in (0, 1):
            raise StageError(f"{where}: side input {name} has level {level!r}, not 0 or 1")
    return tuple((name, int(level)) for name, level in pairs)


@dataclass(frozen=True)
class Drive:
    """One arc of the driving cell, its other inputs held at 0 or 1."""

    cell: str
    pin: str
    output: str
    side: tuple[tuple[str, int], ...] = ()

    def __post_init__(self):
        object.__setattr__(self, "side", _levels(self.side, f"{self.cell} {self.pin}->{self.output}"))

    @classmethod
    def from_state(cls, cell: str, state: ArcState) -> "Drive":
        return cls(cell, state.pin, state.output, state.side)

    @property
    def label(self) -> str:
        return _arc_label(self.cell, self.pin, self.output, self.side)


@dataclass(frozen=True)
class Receive:
    """The receiving cell's pin in one side state; the delay runs to `output`, which carries load_ff,
    and every other output carries others_ff, or load_ff where that is not given."""

    cell: str
    pin: str
    output: str
    side: tuple[tuple[str, int], ...] = ()
    load_ff: float = 0.0
    others_ff: float | None = None

    def __post_init__(self):
        label = f"{self.cell} {self.pin}->{self.output}"
        object.__setattr__(self, "side", _levels(self.side, label))
        for name in ("load_ff", "others_ff"):
            value = getattr(self, name)
            if name == "others_ff" and value is None:
                continue
            if not _finite(value) or value < 0:
                raise StageError(f"{label}: output load {value!r} fF is not a number of 0 or more")

    @classmethod
    def from_state(cls, cell: str, state: ArcState, load_ff: float, others_ff: float | None = None) -> "Receive":
        return cls(cell, state.pin, state.output, state.side, load_ff, others_ff)

    @classmethod
    def as_pin_run(cls, cell: str, state: ArcState, load_ff: float) -> "Receive":
        """The receiving pin with the pin run's loads: load_ff on the state's output and on any output
        that the pin run loads with it (FAx1's CON while SN is measured), the others bare."""
        companions = loaded_with(cell).get(state.output, ())
        return cls.from_state(cell, state, load_ff, others_ff=load_ff if companions else 0.0)

    def load_of(self, output: str) -> float:
        """The load on one output: load_ff on the measured one, others_ff (if given) on the rest."""
        if output == self.output or self.others_ff is None:
            return self.load_ff
        return self.others_ff

    @property
    def label(self) -> str:
        others = "" if self.others_ff is None else f", others {self.others_ff:g} fF"
        return f"{_arc_label(self.cell, self.pin, self.output, self.side)} load {self.load_ff:g} fF{others}"


def _arc_label(cell: str, pin: str, output: str, side) -> str:
    literals = [name if level else f"!{name}" for name, level in side]
    return f"{cell} {pin}->{output}" + (f" when {' * '.join(literals)}" if literals else "")


def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class StageKey:
    """What one ngspice process holds. A driver of None puts an ideal ramp on the driver pin."""

    driver: Drive | None
    receiver: Receive
    group: str
    scenario: str

    def __post_init__(self):
        try:
            wires.check_group(self.group)
            wires.scenario(self.scenario)
        except wires.WireError as error:
            raise StageError(str(error)) from None

    @property
    def label(self) -> str:
        driver = self.driver.label if self.driver else "ideal ramp"
        return f"{driver} into {self.receiver.label} over {self.group} at {self.scenario}"


@dataclass(frozen=True, order=True)
class StageCase:
    """One transient: the driver's input slew, the wire length, and a capacitor in fF in place of the
    receiving pin, or None for the real pin."""

    slew_ps: float
    length_um: float
    cap_ff: float | None = None

    def __post_init__(self):
        for name in ("slew_ps", "length_um"):
            value = getattr(self, name)
            if not _finite(value) or value <= 0:
                raise StageError(f"case {name} {value!r} is not a positive number")
        if self.cap_ff is not None and (not _finite(self.cap_ff) or self.cap_ff <= 0):
            raise StageError(f"case cap_ff {self.cap_ff!r} is not a positive number")

    @property
    def end(self) -> str:
        return REAL if self.cap_ff is None else CAPACITOR

    @property
    def label(self) -> str:
        end = "real pin" if self.cap_ff is None else f"{self.cap_ff:g} fF"
        return f"slew {self.slew_ps:g} ps, {self.length_um:g} um, {end}"


@dataclass(frozen=True)
class StageResult:
    case: StageCase
    input_edge: str
    driver_edge: str
    receive_edge: str
    output_edge: str
    gate_ps: float
    driver_slew_ps: float
    wire_ps: float
    receive_slew_ps: float
    total_ps: float
    hold_ps: float
    step_ps: float

    def row(self) -> dict:
        return {"slew_ps": self.case.slew_ps, "length_um": self.case.length_um, "cap_ff": self.case.cap_ff,
                "input_edge": self.input_edge, "driver_edge": self.driver_edge,
                "receive_edge": self.receive_edge, "output_edge": self.output_edge,
                **{name: getattr(self, name) for name in FIGURES},
                "hold_ps": self.hold_ps, "step_ps": self.step_ps}


# wire

@dataclass(frozen=True)
class Element:
    name: str
    first: str
    second: str
    value: str


def _pieces(group: str, length_um: float) -> list[tuple[str, str, float]]:
    """(piece name, layer, length) from driver to receiver; a via is named by its place in the chain."""
    named = []
    for index, (layer, length) in enumerate(spef.pieces(group, length_um)):
        named.append((f"{layer.lower()}_{index}" if length == 0.0 else layer.lower(), layer, length))
    return named


def ladder(group: str, rc: wires.WireRC) -> list[Element]:
    """The bench's wire: each metal piece as SECTIONS pi sections valued by the deck parameters
    rsec_PIECE (ohm) and csec_PIECE (F), each via a fixed resistor."""
    elements = []
    chain = _pieces(group, 1.0)
    node = "drv"
    for index, (piece, layer, length) in enumerate(chain):
        last = index == len(chain) - 1
        if length == 0.0:
            end = "rcv" if last else f"n{piece}"
            elements.append(Element(f"r{piece}", node, end, f"{rc.via(layer) * 1000.0:.9g}"))
            node = end
            continue
        nodes = [node] + [f"{piece}_{k}" for k in range(1, SECTIONS)] + ["rcv" if last else f"{piece}_{SECTIONS}"]
        for k in range(1, SECTIONS + 1):
            elements.append(Element(f"r{piece}_{k}", nodes[k - 1], nodes[k], f"'rsec_{piece}'"))
        for k, end in enumerate(nodes):
            half = k in (0, SECTIONS)
            elements.append(Element(f"c{piece}_{k}", end, "0", f"'csec_{piece}/2'" if half else f"'csec_{piece}'"))
        node = nodes[-1]
    return elements


def section_values(group: str, length_um: float, rc: wires.WireRC, scenario: wires.Scenario) -> dict[str, float]:
    """Deck parameters of the ladder at one length: ohms and farads of one section of each metal piece."""
    values = {}
    for piece, layer, length in _pieces(group, length_um):
        if length == 0.0:
            continue
        r_per_um, c_per_um = rc.layer(layer)
        values[f"rsec_{piece}"] = r_per_um * 1000.0 * scenario.multiplier(layer) * length / SECTIONS
        values[f"csec_{piece}"] = c_per_um * 1e-15 * length / SECTIONS
    return values


def element_values(elements: list[Element], params: dict[str, float]) -> dict[str, float]:
    """Each element's value in ohm or F as meant, from its deck text and the parameters."""
    values = {}
    for element in elements:
        text = element.value.strip("'")
        name, slash, divisor = text.partition("/")
        if name in params:
            values[element.name] = params[name] / (float(divisor) if slash else 1.0)
        else:
            values[element.name] = _literal(text, element.name)
    return values


def _literal(text: str, name: str) -> float:
    scale = 1e-15 if text.endswith("f") else 1.0
    try:
        return float(text.rstrip("f")) * scale
    except ValueError:
        raise StageError(f"element {name}: value {text!r} is neither a number nor a deck parameter") from None


def spef_ladder(group: str, length_um: float, rc: wires.WireRC, scenario: wires.Scenario) -> list[Element]:
    """The SPEF writer's network of the same wire, in literal values on the bench's nodes."""
    wire = spef.Wire("w", spef.PinRef("drv", "Y", "DRIVER"), spef.PinRef("rcv", "A", "RECEIVER"), group, length_um)
    network = spef.network(wire, rc, scenario)

    def node(name: str) -> str:
        if name == wire.driver.node:
            return "drv"
        if name == wire.receiver.node:
            return "rcv"
        return "s" + name.split(":")[1]

    elements = [Element(f"rs{index}", node(first), node(second), f"{ohms:.9g}")
                for index, (first, second, ohms) in enumerate(network.resistors, 1)]
    elements += [Element(f"cs{index}", node(name), "0", f"{farads:.9g}f")
                 for index, (name, farads) in enumerate(network.capacitance.items(), 1) if farads > 0]
    return elements


def totals(elements: list[Element], values: dict[str, float]) -> tuple[float, float]:
    """Total resistance in ohm and capacitance in F."""
    resistance = sum(values[e.name] for e in elements if e.name.startswith("r"))
    capacitance = sum(values[e.name] for e in elements if e.name.startswith("c"))
    return resistance, capacitance


def check_values(read: dict[str, float], intended: dict[str, float], label: str,
                 tolerance: float = READBACK_TOLERANCE) -> None:
    """Every value ngspice holds against the value meant, name by name."""
    missing = sorted(set(intended) - set(read))
    if missing:
        raise StageError(f"{label}: ngspice gave no value for {', '.join(missing)}")
    wrong = [f"{name} {read[name]:.6g} for {value:.6g}" for name, value in intended.items()
             if not _finite(read[name]) or abs(read[name] - value) > tolerance * abs(value)]
    if wrong:
        raise StageError(f"{label}: element values differ from the deck's intent: {'; '.join(wrong)}")


# cells

@dataclass
class _Cell:
    name: str
    ports: list[str]
    text: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]
    header: HeaderFacts


def _cell(kit: Kit, name: str) -> _Cell:
    _, flavour = split_cell_name(name)
    flat, _ = simulated_cell(kit.netlist(flavour), name)
    liberty = kit.liberty(name)
    pins = read_pins(liberty, name)
    return _Cell(name, flat.ports, flat.text(kit.netlist(flavour).name), pins.inputs, pins.outputs,
                 pins.functions, read_header(liberty))


def _sense(cell: _Cell, pin: str, output: str, side, label: str) -> str:
    if pin not in cell.inputs:
        raise StageError(f"{label}: {pin} is not an input of {cell.name} ({', '.join(cell.inputs)})")
    if output not in cell.outputs:
        raise StageError(f"{label}: {output} is not an output of {cell.name} ({', '.join(cell.outputs)})")
    try:
        return sense_in_state(cell.functions[output], pin, dict(side))
    except ArcError as error:
        raise StageError(f"{label}: {error}") from None


def _instance(cell: _Cell, prefix: str, pin: str, pin_node: str, side, vdd: float):
    """Nodes of one instance in port order, and the side sources it needs."""
    missing = [name for name in [pin, *dict(side)] if name not in cell.ports]
    if missing:
        raise StageError(f"{cell.name}: the netlist has no port {', '.join(missing)} ({' '.join(cell.ports)})")
    nodes, sources = [], {}
    levels = dict(side)
    for port in cell.ports:
        if port.upper() in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port == pin:
            nodes.append(pin_node)
        elif port in levels:
            node = f"{prefix}_{port.lower()}"
            sources[node] = f"{vdd * levels[port]:g}"
            nodes.append(node)
        else:
            nodes.append(f"{prefix}_{port.lower()}")
    return nodes, sources


def _flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


# output

def parse_lines(output: str, label: str) -> dict[int, dict[str, float | None]]:
    """The '@ ID name value ...' lines of one round; a failed measurement has no value."""
    known = {f"{name}{n}" for name in MEASURES for n in (1, 2)} | set(TOTALS)
    return result_lines(output, known, label, StageError)


class StageMiss(StageError):
    """A measurement missing or the receiving output unsettled, which a longer window may cure."""


@dataclass
class Run:
    """One transient as the runs template writes it, and what its result line must hold."""

    id: int
    case: StageCase
    label: str
    params: dict[str, str]
    method: str
    step_ps: float
    hold_ps: float
    tran_stop_ps: float
    out: str
    edges: list[dict]
    resistance: float
    capacitance: float
    cap: float | None = None


def read_run(values: dict[str, float | None] | None, run: Run, vdd: float, label: str) -> list[StageResult]:
    """The two results of one run, one per driver-input edge."""
    where = f"{label}, {run.case.label}"
    if values is None:
        raise StageError(f"{where}: no result line")

    # A name the line lacks is a garbled line; a name without a value is a failed measurement.
    meant = {"wr": run.resistance, "wc": run.capacitance}
    if run.cap is not None:
        meant["ce"] = run.cap
    lacking = [name for name in [f"{name}{n}" for n in (1, 2) for name in MEASURES] + list(meant)
               if name not in values]
    if lacking:
        raise StageError(f"{where}: result line lacks {', '.join(lacking)}")

    # a wrong element is no matter of window
    for name, value in meant.items():
        held = values[name]
        if held is None:
            raise StageError(f"{where}: readback {name} has no value")
        if abs(held - value) > READBACK_TOLERANCE * abs(value):
            raise StageError(f"{where}: ngspice holds {name} {held:.6g}, the deck means {value:.6g}")

    missing = [f"{name}{n}" for n in (1, 2) for name in MEASURES if values[f"{name}{n}"] is None]
    if missing:
        raise StageMiss(f"{where}: measurement {', '.join(missing)} missing")
    results = []
    for n, edge in enumerate(run.edges, 1):
        output, pin = values[f"s{n}"], values[f"p{n}"]
        if abs(output - edge["rail"]) > SETTLE_SHARE * vdd:
            raise StageMiss(f"{where}: receiving output at {output:.4g} V at the end of the {edge['input']} "
                            f"input edge, not within {SETTLE_SHARE:.0%} of {edge['rail']:g} V")
        if abs(pin - edge["pin_rail"]) > PIN_SETTLE_SHARE * vdd:
            raise StageMiss(f"{where}: receiving pin at {pin:.4g} V at the end of the {edge['input']} "
                            f"input edge, not within {PIN_SETTLE_SHARE:.2%} of {edge['pin_rail']:g} V")
        figures = [values[f"{name}{n}"] * 1e12 for name in MEASURES[:5]]
        results.append(StageResult(run.case, edge["input"], edge["drv"], edge["drv"], edge["out"], *figures,
                                   hold_ps=run.hold_ps, step_ps=run.step_ps))
    return results


def read_round(output: str, runs: list[Run], vdd: float, label: str,
               final: bool) -> list[list[StageResult] | str]:
    """Results of one round in the order of its runs; where a run missed, the reason, or on the
    final attempt an error."""
    lines = parse_lines(output, label)
    unknown = sorted(set(lines) - {run.id for run in runs})
    if unknown:
        raise StageError(f"{label}: result lines for runs {unknown} that the round did not hold")
    found: list[list[StageResult] | str] = []
    for run in runs:
        try:
            found.append(read_run(lines.get(run.id), run, vdd, label))
        except StageMiss as miss:
            if final:
                raise StageError(f"{miss}, after doubling the window {MAX_DOUBLINGS} times at half the step "
                                 f"each time") from None
            found.append(str(miss))
    return found


_PRINTED = re.compile(r"^@(\w+)\[(\w+)\] = (\S+)$")


def parse_printed(output: str, names: list[str], label: str) -> dict[str, float]:
    """Values from ngspice's 'print @name[parameter]' lines."""
    values = {}
    for line in output.splitlines():
        match = _PRINTED.match(line.strip())
        if match is None:
            continue
        try:
            values[match.group(1)] = float(match.group(3))
        except ValueError:
            raise StageError(f"{label}: garbled value in {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise StageError(f"{label}: ngspice printed no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


class StageBench:
    """One ngspice process for one key, running the real-pin circuit and the capacitor circuit in turn."""

    def __init__(self, key: StageKey, folder: Path, kit: Kit | None = None, spef_um: float | None = None):
        self.key = key
        self.folder = Path(folder)
        self.kit = kit or find_kit()
        self.spef_um = spef_um
        self.rc = wires.read_rc(self.kit.setrc)
        self.scenario = wires.scenario(key.scenario)
        templates = tools.templates()
        self.circuit_template = templates.get_template("stage.sp")
        self.runs_template = templates.get_template("stage_runs.sp")
        self.spice: SpiceSession | None = None
        self.current: str | None = None
        self.transients = 0
        self.rounds = 0

        # cells and senses
        label = key.label
        self.receiver = _cell(self.kit, key.receiver.cell)
        receive = key.receiver
        self.receive_sense = _sense(self.receiver, receive.pin, receive.output, receive.side, label)
        self.driver = None
        self.drive_sense = "positive_unate"
        if key.driver is not None:
            self.driver = _cell(self.kit, key.driver.cell)
            self.drive_sense = _sense(self.driver, key.driver.pin, key.driver.output, key.driver.side, label)
        self.header = (self.driver or self.receiver).header
        other = self.receiver.header
        if (other.voltage, other.temperature) != (self.header.voltage, self.header.temperature):
            raise StageError(f"{label}: the two cells' libraries are at {self.header.voltage:g} V "
                             f"{self.header.temperature:g} C and {other.voltage:g} V {other.temperature:g} C")

        # wire
        if spef_um is None:
            self.wire = ladder(key.group, self.rc)
        else:
            self.wire = spef_ladder(key.group, spef_um, self.rc, self.scenario)
        self.titles = {end: f"{key.label}, {'real pin' if end == REAL else 'capacitor'}" for end in ENDS}

    @property
    def vdd(self) -> float:
        return self.header.voltage

    # decks

    def params(self, case: StageCase) -> dict[str, float]:
        """Wire parameters of the case, and its capacitor in F."""
        if self.spef_um is None:
            values = section_values(self.key.group, case.length_um, self.rc, self.scenario)
        elif case.length_um != self.spef_um:
            raise StageError(f"{self.key.label}: the SPEF wire is {self.spef_um:g} um, not that of {case.label}")
        else:
            values = {}
        if case.cap_ff is not None:
            values["cap"] = case.cap_ff * 1e-15
        return values

    def intended(self, case: StageCase) -> dict[str, float]:
        """Every wire element and the end capacitor, in ohm or F, as the case means them."""
        params = self.params(case)
        values = element_values(self.wire, params)
        if case.cap_ff is not None:
            values["cend"] = params["cap"]
        return values

    def circuit(self, end: str) -> str:
        key, vdd = self.key, self.vdd
        drive = None
        if self.driver is not None:
            nodes, sources = _instance(self.driver, "d", key.driver.pin, "in", key.driver.side, vdd)
            if key.driver.output not in self.driver.ports:
                raise StageError(f"{self.driver.name}: the netlist has no port {key.driver.output}")
            nodes[self.driver.ports.index(key.driver.output)] = "drv"
            drive = {"cell": self.driver.name, "nodes": nodes, "side": sources}
        nodes, sources = _instance(self.receiver, "r", key.receiver.pin, "rcv" if end == REAL else "copy",
                                   key.receiver.side, vdd)
        receive = {"cell": self.receiver.name, "nodes": nodes, "side": sources,
                   "loads": [(f"r_{name.lower()}", f"{key.receiver.load_of(name):g}f")
                             for name in self.receiver.outputs if key.receiver.load_of(name) > 0]}
        start = StageCase(20.0, self.spef_um or 1.0, None if end == REAL else 1.0)
        return self.circuit_template.render(
            title=self.titles[end], models=self.kit.models(), cells=self.folder.resolve() / "cells.sp",
            temp=f"{self.header.temperature:g}", vdd=f"{vdd:g}", start_ps=f"{START_PS:g}", segments=RAMP_SEGMENTS,
            params={name: f"{value:.9g}" for name, value in self.params(start).items()}, driver=drive,
            wire=self.wire, end=end, receiver=receive)

    # windows

    def stage_tau_ps(self, case: StageCase) -> float:
        """Estimated time constant of the stage's slowest mode, from the driver pin to the receiving pin."""
        resistance, capacitance = totals(self.wire, element_values(self.wire, self.params(case)))
        wire_kohm, wire_ff = resistance / 1000.0, capacitance * 1e15
        end_ff = case.cap_ff if case.cap_ff is not None else PIN_GUESS_FF
        drive = DRIVE_KOHM if self.driver is not None else 0.0

        # a distributed line's slowest mode decays at 0.4 R C, not at its Elmore delay of 0.5 R C
        return drive * (wire_ff + end_ff) + wire_kohm * (0.4 * wire_ff + end_ff)

    def hold_ps(self, case: StageCase, scale: float = 1.0) -> float:
        """Time left for one edge after its ramp, the stage's time constant taken `scale` times."""
        receive = DRIVE_KOHM * self.key.receiver.load_ff
        return (HOLD_BASE_PS + 0.25 * case.slew_ps / 0.8
                + SETTLE_TAUS * (scale * self.stage_tau_ps(case) + receive))

    def scale(self, results: list[StageResult]) -> float:
        """How far the real pin's slowest edge says the estimate may shrink, up to 1.

        The receiving pin's slew over the longest wire is the one dominated by the stage's slowest
        mode, and a single pole crosses from 10% to 90% in ln 9 of its time constants. At shorter
        lengths the drive resistance, which the estimate overstates most, weighs more, so the
        scale taken at the longest length holds there as well.
        """
        if not results:
            return 1.0
        header = self.header
        lower = header.slew_lower_threshold_pct_rise / 100.0
        upper = header.slew_upper_threshold_pct_rise / 100.0
        longest = max(result.case.length_um for result in results)
        slowest = [result for result in results if result.case.length_um == longest]
        measured = max(result.receive_slew_ps for result in slowest) / math.log((1 - lower) / (1 - upper))
        estimated = min(self.stage_tau_ps(result.case) for result in slowest)
        return min(1.0, SCALE_MARGIN * measured / estimated)

    @staticmethod
    def step_ps(case: StageCase, hold: float) -> float:
        return max(step_ps(case.slew_ps), min(STEP_CAP_PS, hold / WINDOW_STEPS))

    def run_entry(self, run_id: int, case: StageCase, hold: float, attempt: int) -> Run:
        header, vdd = self.header, self.vdd
        hold = float(f"{hold:.6g}")
        step = self.step_ps(case, hold) / 2 ** attempt
        tr = case.slew_ps / 0.8
        second = START_PS + tr + hold
        stop = second + tr + hold

        def level(name: str, edge: str) -> float:
            return vdd * getattr(header, f"{name}_pct_{edge}") / 100.0

        def near_far(edge: str) -> tuple[float, float]:
            lower, upper = level("slew_lower_threshold", edge), level("slew_upper_threshold", edge)
            return (lower, upper) if edge == "rise" else (upper, lower)

        edges = []
        for input_edge, start, settle in (("rise", 0.0, second), ("fall", second, stop)):
            drive_edge = input_edge if self.drive_sense == "positive_unate" else _flip(input_edge)
            out_edge = drive_edge if self.receive_sense == "positive_unate" else _flip(drive_edge)
            near, far = near_far(drive_edge)
            edges.append({
                "input": input_edge, "drv": drive_edge, "out": out_edge,
                "rail": vdd if out_edge == "rise" else 0.0, "pin_rail": vdd if drive_edge == "rise" else 0.0,
                "from_ps": f"{start:.6g}", "settle_ps": f"{settle:.6g}",
                "in_mid": f"{level('input_threshold', input_edge):g}",
                "drv_mid": f"{level('output_threshold', drive_edge):g}", "drv_near": f"{near:g}", "drv_far": f"{far:g}",
                "rcv_mid": f"{level('input_threshold', drive_edge):g}", "rcv_near": f"{near:g}", "rcv_far": f"{far:g}",
                "out_mid": f"{level('output_threshold', out_edge):g}", "out_far": f"{near_far(out_edge)[1]:g}",
            })

        params = self.params(case)
        resistance, capacitance = totals(self.wire, element_values(self.wire, params))
        piped = {"slew": f"{case.slew_ps:g}p", "tw": f"{hold:.6g}p"}
        piped.update({name: f"{value:.9g}" for name, value in params.items()})

        # ngspice lowers the deck but not piped commands, so a name with a capital would never match
        upper = [name for name in piped if name != name.lower()]
        if upper:
            raise StageError(f"{self.key.label}: parameter names {', '.join(upper)} are not lower case")
        return Run(id=run_id, case=case, label=f"{self.key.label}, {case.label}", params=piped,
                   method="trap" if attempt == 0 else "gear", step_ps=step, hold_ps=hold,
                   tran_stop_ps=tran_stop_ps(stop, step), out=f"r_{self.key.receiver.output.lower()}",
                   edges=edges, resistance=resistance, capacitance=capacitance, cap=params.get("cap"))

    # rounds

    def session(self, end: str) -> SpiceSession:
        if self.spice is None:
            self.folder.mkdir(parents=True, exist_ok=True)
            cells = {self.receiver.name: self.receiver.text}
            if self.driver is not None:
                cells[self.driver.name] = self.driver.text
            (self.folder / "cells.sp").write_text("\n".join(cells.values()))
            for name in ENDS:
                (self.folder / f"{name}.sp").write_text(self.circuit(name))
            self.spice = SpiceSession(self.circuit(end), self.folder, self.kit.osdi)
            self.current = end
        return self.spice

    def feed(self, end: str, name: str, runs: list[Run], extra: str = "", resets: int = 0) -> str:
        """One round on the circuit of the given end, loading it first if the last round ran the other.

        ngspice 45 keeps the deck that alterparam edits for the circuit loaded last alone: after
        setcirc back to a circuit that was reset before, alterparam finds no deck and reset loads the
        other circuit again. So the bench holds one circuit at a time, and a switch removes it and
        sources the other deck afresh. Each reset prints the title of the circuit it loaded, and
        every title is checked against the end the round meant.
        """
        load = f"{end}.sp" if self.spice is not None and end != self.current else None
        resistors = [e.name for e in self.wire if e.name.startswith("r")]
        capacitors = [e.name for e in self.wire if e.name.startswith("c")]
        commands = self.runs_template.render(
            key=self.key.label, name=name, load=load, first_step_ps=f"{FIRST_STEP_PS:g}", runs=runs,
            resistance_sum=" + ".join(f"@{r}[resistance]" for r in resistors),
            capacitance_sum=" + ".join(f"@{c}[capacitance]" for c in capacitors))
        try:
            text = self.session(end).run(commands + extra, name)
        except CharacterizeError as error:
            raise StageError(f"{self.key.label}: {error}") from None
        self.current = end

        log = self.folder / f"{name}.log"
        for line in text.splitlines():
            if any(sign in line for sign in SKIPPED_COMMAND) or NO_DECK in line:
                raise StageError(f"{self.key.label}: ngspice skipped a command in {name} ({line.strip()}); see {log}")

        # ngspice lowers the title with the rest of the deck
        reloaded = [line.partition("Reset re-loads circuit")[2].strip().lstrip("* ")
                    for line in text.splitlines() if line.startswith("Reset re-loads circuit")]
        title = self.circuit_title(end).lower()
        wrong = [loaded for loaded in reloaded if loaded.lower() != title]
        if wrong:
            raise StageError(f"{self.key.label}: {name} meant the {end} circuit and reset {wrong[0]!r}; see {log}")
        if len(reloaded) != len(runs) + resets:
            raise StageError(f"{self.key.label}: {name} reset {len(reloaded)} times for {len(runs) + resets}; "
                             f"see {log}")
        return text

    def circuit_title(self, end: str) -> str:
        return f"{self.titles[end]}, stage bench written by oswirepath.cells.stage"

    def read_back(self, case: StageCase) -> dict[str, float]:
        """What ngspice holds for every wire element and the end capacitor after the case's alterparam."""
        params = {name: f"{value:.9g}" for name, value in self.params(case).items()}
        intended = self.intended(case)
        quantity = {name: "resistance" if name.startswith("r") else "capacitance" for name in intended}
        lines = [f"alterparam {name}={value}" for name, value in params.items()] + ["reset"]
        lines += [f"print @{name}[{quantity[name]}]" for name in intended]
        self.rounds += 1
        text = self.feed(case.end, f"readback{self.rounds}", [], "\n".join(lines) + "\n", resets=1)
        return parse_printed(text, list(intended), f"{self.key.label}, {case.label}")

    def measure(self, cases: list[StageCase]) -> list[StageResult]:
        """Every case, the real pin's first, whose slowest edge then sizes the capacitor's windows; a
        case that misses runs again with its window doubled and its step halved, at most three times."""
        done: dict[StageCase, list[StageResult]] = {}
        scale = 1.0
        for end in ENDS:
            pending = [case for case in cases if case.end == end]
            if end == CAPACITOR:
                scale = self.scale([result for case in cases if case.end == REAL for result in done[case]])
            holds = [self.hold_ps(case, scale) for case in pending]
            for attempt in range(MAX_DOUBLINGS + 1):
                if not pending:
                    break
                runs = [self.run_entry(number, case, hold, attempt)
                        for number, (case, hold) in enumerate(zip(pending, holds))]
                self.rounds += 1
                name = f"{end}{attempt}"
                text = self.feed(end, name, runs)
                self.transients += len(runs)
                found = read_round(text, runs, self.vdd, self.key.label, final=attempt == MAX_DOUBLINGS)
                missed = [(case, hold * 2) for case, hold, result in zip(pending, holds, found)
                          if isinstance(result, str)]
                for case, result in zip(pending, found):
                    if not isinstance(result, str):
                        done[case] = result
                print(f"{self.key.label}: {name}, {len(runs)} transients, {len(missed)} to run again, "
                      f"window scale {scale:.2f}, {self.spice.cpu_seconds():.1f} CPU s so far", flush=True)
                pending = [case for case, _ in missed]
                holds = [hold for _, hold in missed]
        return [result for case in cases for result in done[case]]

    def close(self) -> float:
        """Quit ngspice and give the CPU seconds it used."""
        if self.spice is None:
            return 0.0
        seconds = self.spice.cpu_seconds()
        self.spice.close()
        return seconds

    def kill(self) -> None:
        if self.spice is not None:
            self.spice.kill()


def run_key(key: StageKey, cases: list[StageCase], folder: Path, kit: Kit | None = None) -> list[StageResult]:
    """Two results per case, one for each driver-input edge, in the order of the cases."""
    if not cases:
        raise StageError(f"{key.label}: no cases")
    repeated = sorted({case.label for case in cases if cases.count(case) > 1})
    if repeated:
        raise StageError(f"{key.label}: cases given twice: {'; '.join(repeated)}")
    bench = StageBench(key, folder, kit)
    try:
        results = bench.measure(list(cases))
    except BaseException:
        bench.kill()
        raise
    cpu = bench.close()
    per = cpu / bench.transients
    print(f"{key.label}: {bench.transients} transients in {bench.rounds} rounds, {cpu:.1f} CPU s, "
          f"{per:.2f} CPU s per transient", flush=True)
    (Path(folder) / "stats.json").write_text(json.dumps({
        "key": key.label, "cases": len(cases), "transients": bench.transients, "rounds": bench.rounds,
        "cpu_seconds": round(cpu, 2), "cpu_seconds_per_transient": round(per, 3)}, indent=1) + "\n")
    return results
