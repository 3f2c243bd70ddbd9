"""Path designs: a chain of cells of one flavour with one wire on every net between stages.

A design is kept as one small TOML description and written out as Verilog, SDC and a wire plan.
"""

from __future__ import annotations

import csv
import math
import random
import re
import tomllib
from dataclasses import dataclass
from typing import Callable
from pathlib import Path

from ..cells import kit as kitmod
from ..cells.arcs import ArcError, ArcState, arc_states, sense_in_state
from ..cells.header import HeaderError, library_cells, read_pins
from .spef import PinRef, Wire
from .wires import GROUPS, LENGTHS_UM, WireError, check_group

STAGES_MIN = 4
STAGES_MAX = 12
INPUT_TRANSITION_PS = 20.0
OUTPUT_LOAD_FF = 0.72
LAUNCH = "INVx1"
# the receiving cell of a spare output's copy of the used output's wire
SPARE_RECEIVER = "INVx1"
INPUT_PORT = "in"
OUTPUT_PORT = "out"

_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
WIRE_PLAN_COLUMNS = ("net", "driver", "driver_cell", "receiver", "receiver_cell", "group", "length_um")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    side: tuple[tuple[str, int], ...]
    sense: str

    @property
    def when(self) -> str:
        return ArcState(self.output, self.input, self.side, self.sense).when

    def side_port(self, pin: str) -> str:
        return f"{self.instance}_{pin}"


@dataclass(frozen=True)
class WireSpec:
    net: str
    group: str
    length_um: float


@dataclass(frozen=True)
class Spare:
    """An output of a stage that the path does not use, loaded like the used one: it drives a copy
    of the used output's wire (same layer group and length) into a receiving INVx1 whose output is
    left open. FAx1's SN tables hold with CON at a share of SN's load, and a design loads CON with
    all of SN's wire."""

    instance: str
    output: str
    group: str
    length_um: float

    @property
    def net(self) -> str:
        return f"{self.instance}_{self.output}"

    @property
    def receiver(self) -> str:
        return f"{self.instance}_{self.output}_load"


@dataclass(frozen=True)
class Design:
    name: str
    flavour: str
    seed: int
    output_load_ff: float
    stages: tuple[Stage, ...]
    wires: tuple[WireSpec, ...]
    spares: tuple[Spare, ...] = ()
    source: str = ""

    def net_after(self, index: int) -> str:
        return OUTPUT_PORT if index == len(self.stages) - 1 else f"n{index + 1}"

    def net_before(self, index: int) -> str:
        return INPUT_PORT if index == 0 else f"n{index}"

    @property
    def side_ports(self) -> list[tuple[str, int]]:
        return [(stage.side_port(pin), level) for stage in self.stages for pin, level in stage.side]

    @property
    def input_ports(self) -> list[str]:
        return [INPUT_PORT] + [port for port, _ in self.side_ports]

    @property
    def spare_receiver(self) -> str:
        return kitmod.cell_name(SPARE_RECEIVER, self.flavour)

    def spare_stages(self) -> list[Stage]:
        """The receiving INVx1 of each spare output, input A on the copy, output Y left open."""
        return [Stage(spare.receiver, self.spare_receiver, "A", "Y", (), "negative_unate") for spare in self.spares]

    def wire_plan(self) -> list[Wire]:
        """The path's wires in stage order, then each spare output's copy."""
        plan = []
        for index, spec in enumerate(self.wires):
            driver, receiver = self.stages[index], self.stages[index + 1]
            plan.append(Wire(spec.net, PinRef(driver.instance, driver.output, driver.cell),
                             PinRef(receiver.instance, receiver.input, receiver.cell), spec.group, spec.length_um))
        cells = {stage.instance: stage.cell for stage in self.stages}
        for spare in self.spares:
            plan.append(Wire(spare.net, PinRef(spare.instance, spare.output, cells[spare.instance]),
                             PinRef(spare.receiver, "A", self.spare_receiver), spare.group, spare.length_um))
        return plan


# reading and checking

def _require(table: dict, key: str, kind, where: str):
    if key not in table:
        raise DesignError(f"{where}: {key} missing")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
        raise DesignError(f"{where}: {key} = {value!r} is not a {kind.__name__}")
    return value


def _identifier(value: str, where: str) -> str:
    if not _IDENTIFIER.fullmatch(value):
        raise DesignError(f"{where}: {value!r} is not a Verilog identifier")
    return value


def _positive(value: float, where: str) -> float:
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}: {value!r} is not a positive number")
    return value


def _stage(entry: dict, index: int, flavour: str, library: Path, cells: tuple[str, ...], where: str) -> Stage:
    where = f"{where} stage {index + 1}"
    if not isinstance(entry, dict):
        raise DesignError(f"{where}: not a table")
    instance = _identifier(_require(entry, "instance", str, where), where)
    cell = _require(entry, "cell", str, where)
    pin = _require(entry, "input", str, where)
    output = _require(entry, "output", str, where)
    side_table = entry.get("side", {})
    if not isinstance(side_table, dict):
        raise DesignError(f"{where}: side is not a table")
    unknown = set(entry) - {"instance", "cell", "input", "output", "side"}
    if unknown:
        raise DesignError(f"{where}: unknown keys {', '.join(sorted(unknown))}")

    try:
        base, cell_flavour = kitmod.split_cell_name(cell)
    except kitmod.KitError as error:
        raise DesignError(f"{where}: {error}") from None
    if cell_flavour != flavour:
        raise DesignError(f"{where}: {cell} is not of flavour {flavour}")
    if cell not in cells:
        raise DesignError(f"{where}: {cell} is not in {library}")
    facts = read_pins(library, cell)
    if output not in facts.functions:
        raise DesignError(f"{where}: {cell} has no output {output!r}")
    if pin not in facts.inputs:
        raise DesignError(f"{where}: {cell} has no input {pin!r}")

    side = {}
    for name, level in side_table.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise DesignError(f"{where}: side {name} = {level!r} is neither 0 nor 1")
        side[name] = level
    try:
        sense = sense_in_state(facts.functions[output], pin, side)
    except ArcError as error:
        raise DesignError(f"{where}: {cell} {error}") from None
    return Stage(instance, cell, pin, output, tuple(sorted(side.items())), sense)


def flavour_library(folder: Path, flavour: str) -> Path:
    """The merged library of one flavour in a folder of libraries."""
    return Path(folder) / f"oswirepath_{flavour}_tt.lib"


def parse_design(text: str, library: Path | Callable[[str], Path], source: str = "design") -> Design:
    """A design checked against its flavour library, given as a path or as a function of the flavour."""
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{source}: not TOML ({error})") from None
    unknown = set(table) - {"name", "flavour", "seed", "output_load_ff", "stage", "wire", "spare"}
    if unknown:
        raise DesignError(f"{source}: unknown keys {', '.join(sorted(unknown))}")

    name = _identifier(_require(table, "name", str, source), source)
    flavour = _require(table, "flavour", str, source)
    if flavour not in kitmod.FLAVOURS:
        raise DesignError(f"{source}: flavour {flavour!r} is not one of {', '.join(kitmod.FLAVOURS)}")
    if callable(library):
        library = library(flavour)
    seed = _require(table, "seed", int, source)
    load = _positive(_require(table, "output_load_ff", float, source), f"{source}: output_load_ff")
    entries = _require(table, "stage", list, source)
    if not STAGES_MIN <= len(entries) <= STAGES_MAX:
        raise DesignError(f"{source}: {len(entries)} stages, a design has {STAGES_MIN} to {STAGES_MAX}")

    try:
        cells = library_cells(library)
    except HeaderError as error:
        raise DesignError(f"{source}: {error}") from None
    try:
        stages = tuple(_stage(entry, index, flavour, library, cells, source) for index, entry in enumerate(entries))
    except HeaderError as error:
        raise DesignError(f"{source}: {error}") from None
    instances = [stage.instance for stage in stages]
    if len(set(instances)) != len(instances):
        raise DesignError(f"{source}: instance names repeat: {instances}")
    launch = kitmod.cell_name(LAUNCH, flavour)
    for label, stage in (("launch", stages[0]), ("receiver", stages[-1])):
        if stage.cell != launch:
            raise DesignError(f"{source}: the {label} stage is {stage.cell}, it must be {launch}")

    wire_entries = _require(table, "wire", list, source)
    if len(wire_entries) != len(stages) - 1:
        raise DesignError(f"{source}: {len(wire_entries)} wires for {len(stages) - 1} nets between stages")
    wires = []
    for index, entry in enumerate(wire_entries):
        where = f"{source} wire {index + 1}"
        if not isinstance(entry, dict):
            raise DesignError(f"{where}: not a table")
        net = _require(entry, "net", str, where)
        if net != f"n{index + 1}":
            raise DesignError(f"{where}: net {net!r} should be n{index + 1}, the net after stage {index + 1}")
        group = _require(entry, "group", str, where)
        try:
            check_group(group)
        except WireError as error:
            raise DesignError(f"{where}: {error}") from None
        length = _positive(_require(entry, "length_um", float, where), f"{where}: length_um")
        wires.append(WireSpec(net, group, length))
    spares = _spares(table.get("spare", []), stages, wires, library, source)
    return Design(name, flavour, seed, load, stages, tuple(wires), spares=spares, source=source)


def spares_of(stages, wires, library: Path) -> tuple[Spare, ...]:
    """Every output that a stage leaves unused, with a copy of the wire after that stage."""
    spares = []
    for index, stage in enumerate(stages):
        for pin in read_pins(library, stage.cell).outputs:
            if pin != stage.output:
                if index >= len(wires):
                    raise DesignError(f"{stage.instance} {stage.cell}: the last stage has a spare output {pin}")
                spares.append(Spare(stage.instance, pin, wires[index].group, wires[index].length_um))
    return tuple(spares)


def _spares(entries, stages, wires, library: Path, source: str) -> tuple[Spare, ...]:
    """The spare outputs as the description gives them, which must be exactly those the stages leave
    unused, each with the used output's layer group and length."""
    if not isinstance(entries, list):
        raise DesignError(f"{source}: spare is not a list of tables")
    given = []
    for number, entry in enumerate(entries, 1):
        where = f"{source} spare {number}"
        if not isinstance(entry, dict):
            raise DesignError(f"{where}: not a table")
        unknown = set(entry) - {"instance", "output", "net", "receiver", "group", "length_um"}
        if unknown:
            raise DesignError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
        spare = Spare(_require(entry, "instance", str, where), _require(entry, "output", str, where),
                      _require(entry, "group", str, where),
                      _positive(_require(entry, "length_um", float, where), f"{where}: length_um"))
        for key, value in (("net", spare.net), ("receiver", spare.receiver)):
            if _require(entry, key, str, where) != value:
                raise DesignError(f"{where}: {key} {entry[key]!r} should be {value!r}")
        given.append(spare)
    expected = spares_of(stages, wires, library)
    for spare in given:
        if spare not in expected:
            match = [other for other in expected if (other.instance, other.output) == (spare.instance, spare.output)]
            if match:
                raise DesignError(f"{source}: spare {spare.net} is {spare.group} {spare.length_um:g} um, the used "
                                  f"output's wire is {match[0].group} {match[0].length_um:g} um")
            raise DesignError(f"{source}: spare {spare.net} is not an output that its stage leaves unused")
    if len(set(given)) != len(given):
        raise DesignError(f"{source}: a spare output is given twice")
    missing = [spare.net for spare in expected if spare not in given]
    if missing:
        raise DesignError(f"{source}: spare outputs {', '.join(missing)} carry no copy of the used output's wire")
    return tuple(spare for spare in expected)


def read_design(path: Path, library: Path | Callable[[str], Path]) -> Design:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: cannot read ({error})") from None
    return parse_design(text, library if callable(library) else Path(library), str(path))


# drawing

def length_label(length_um: float) -> str:
    return f"{length_um:g}".replace(".", "p")


def draw(flavour: str, seed: int, library: Path, group: str, length_um: float,
         stages: int | None = None, output_load_ff: float = OUTPUT_LOAD_FF) -> Design:
    """A chain drawn from the cells of one flavour library; the seed alone fixes cells, arcs and states."""
    check_group(group)
    if length_um not in LENGTHS_UM:
        raise DesignError(f"length {length_um} um is not one of the ten study lengths {LENGTHS_UM}")
    generator = random.Random(seed)
    count = generator.randint(STAGES_MIN, STAGES_MAX) if stages is None else stages
    if not STAGES_MIN <= count <= STAGES_MAX:
        raise DesignError(f"{count} stages, a design has {STAGES_MIN} to {STAGES_MAX}")

    library = Path(library)
    available = sorted(cell for cell in library_cells(library) if cell.endswith(f"_ASAP7_75t_{flavour}"))
    launch = kitmod.cell_name(LAUNCH, flavour)
    if launch not in available:
        raise DesignError(f"{library}: no {launch} for the launch and receiver stages")

    chosen = []
    for index in range(count):
        cell = launch if index in (0, count - 1) else generator.choice(available)
        facts = read_pins(library, cell)
        output = generator.choice(sorted(facts.functions))
        state = generator.choice(arc_states(facts.functions[output], output))
        chosen.append(Stage(f"s{index + 1}", cell, state.pin, output, state.side, state.sense))
    wires = tuple(WireSpec(f"n{index + 1}", group, length_um) for index in range(count - 1))
    name = design_name(flavour, seed, group, length_um)
    return Design(name, flavour, seed, output_load_ff, tuple(chosen), wires,
                  spares=spares_of(chosen, wires, library))


# writing

def design_text(design: Design, generator: str) -> str:
    lines = [f"# generated by {generator}",
             f'name = "{design.name}"',
             f'flavour = "{design.flavour}"',
             f"seed = {design.seed}",
             f"output_load_ff = {design.output_load_ff!r}"]
    for stage in design.stages:
        side = ", ".join(f"{pin} = {level}" for pin, level in stage.side)
        lines += ["", "[[stage]]",
                  f'instance = "{stage.instance}"',
                  f'cell = "{stage.cell}"',
                  f'input = "{stage.input}"',
                  f'output = "{stage.output}"',
                  f"side = {{ {side} }}" if side else "side = {}"]
    for wire in design.wires:
        lines += ["", "[[wire]]", f'net = "{wire.net}"', f'group = "{wire.group}"', f"length_um = {wire.length_um!r}"]
    for spare in design.spares:
        lines += ["", "[[spare]]", f'instance = "{spare.instance}"', f'output = "{spare.output}"',
                  f'net = "{spare.net}"', f'receiver = "{spare.receiver}"', f'group = "{spare.group}"',
                  f"length_um = {spare.length_um!r}"]
    return "\n".join(lines) + "\n"


def verilog_text(design: Design, library: Path) -> str:
    ports = design.input_ports + [OUTPUT_PORT]
    lines = [f"// generated by oswirepath.paths.designs from {design.source or design.name}",
             f"module {design.name} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in design.input_ports]
    lines.append(f"  output {OUTPUT_PORT};")
    lines += [f"  wire {wire.net};" for wire in design.wires]
    lines += [f"  wire {spare.net};" for spare in design.spares]
    for index, stage in enumerate(design.stages):
        facts = read_pins(library, stage.cell)
        connections = {stage.input: design.net_before(index), stage.output: design.net_after(index)}
        connections.update({pin: stage.side_port(pin) for pin, _ in stage.side})
        connections.update({spare.output: spare.net for spare in design.spares if spare.instance == stage.instance})
        lacking = [pin for pin in (*facts.inputs, *facts.outputs) if pin not in connections]
        if lacking:
            raise DesignError(f"{design.name}: {stage.instance} {stage.cell} has no net on {', '.join(lacking)}")
        pins = [f".{pin}({connections[pin]})" for pin in (*facts.inputs, *facts.outputs)]
        lines.append(f"  {stage.cell} {stage.instance} ({', '.join(pins)});")
    # each spare output's receiver, whose own output is left unconnected, so it carries no load
    for spare, stage in zip(design.spares, design.spare_stages()):
        lines.append(f"  {stage.cell} {stage.instance} (.{stage.input}({spare.net}), .{stage.output}());")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def unused_outputs(design: Design, library: Path) -> set[str]:
    """The output pins that the design leaves unconnected, as INSTANCE/PIN: those of the spare
    outputs' receivers, and any other output that no stage uses and no spare carries."""
    spare = {(spare.instance, spare.output) for spare in design.spares}
    return {f"{stage.instance}/{pin}" for stage in (*design.stages, *design.spare_stages())
            for pin in read_pins(library, stage.cell).outputs
            if pin != stage.output and (stage.instance, pin) not in spare} \
        | {f"{stage.instance}/{stage.output}" for stage in design.spare_stages()}


def sdc_text(design: Design, period_ps: float = 100000.0) -> str:
    lines = [f"# generated by oswirepath.paths.designs from {design.source or design.name}",
             f"create_clock -name virtual -period {period_ps:g}",
             f"set_input_delay 0 -clock virtual [get_ports {INPUT_PORT}]",
             f"set_output_delay 0 -clock virtual [get_ports {OUTPUT_PORT}]"]
    lines += [f"set_input_transition {INPUT_TRANSITION_PS:g} [get_ports {port}]" for port in design.input_ports]
    lines += [f"set_case_analysis {level} [get_ports {port}]" for port, level in design.side_ports]
    lines.append(f"set_load {design.output_load_ff!r} [get_ports {OUTPUT_PORT}]")
    return "\n".join(lines) + "\n"


def write_wire_plan(path: Path, design: Design) -> Path:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(WIRE_PLAN_COLUMNS)
        for wire in design.wire_plan():
            writer.writerow([wire.net, wire.driver.node, wire.driver.cell, wire.receiver.node, wire.receiver.cell,
                             wire.group, repr(wire.length_um)])
    return Path(path)


def read_wire_plan(path: Path) -> list[Wire]:
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: cannot read ({error})") from None
    if not rows or tuple(rows[0]) != WIRE_PLAN_COLUMNS:
        raise DesignError(f"{path}: header is not {','.join(WIRE_PLAN_COLUMNS)}")
    wires = []
    for number, row in enumerate(rows[1:], 2):
        where = f"{path} line {number}"
        if len(row) != len(WIRE_PLAN_COLUMNS):
            raise DesignError(f"{where}: {len(row)} fields, need {len(WIRE_PLAN_COLUMNS)}")
        net, driver, driver_cell, receiver, receiver_cell, group, length = row
        ends = []
        for node, cell in ((driver, driver_cell), (receiver, receiver_cell)):
            instance, _, pin = node.partition(":")
            if not instance or not pin:
                raise DesignError(f"{where}: {node!r} is not INSTANCE:PIN")
            ends.append(PinRef(instance, pin, cell))
        try:
            wires.append(Wire(net, ends[0], ends[1], group, float(length)))
        except ValueError:
            raise DesignError(f"{where}: length {length!r} is not a number") from None
        except WireError as error:
            raise DesignError(f"{where}: {error}") from None
    if not wires:
        raise DesignError(f"{path}: no wires")
    return wires


def write_design_files(design: Design, library: Path, folder: Path) -> dict[str, Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = {"verilog": folder / f"{design.name}.v", "sdc": folder / f"{design.name}.sdc",
             "wires": folder / f"{design.name}.wires.csv"}
    files["verilog"].write_text(verilog_text(design, library))
    files["sdc"].write_text(sdc_text(design))
    write_wire_plan(files["wires"], design)
    return files


# the committed design set

@dataclass(frozen=True)
class Chain:
    flavour: str
    seed: int
    stages: int | None


def read_set(path: Path) -> list[Chain]:
    """The chains of the design set, in file order; a flavour or seed given twice fails."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: cannot read ({error})") from None
    entries = table.get("chain")
    if not isinstance(entries, list) or not entries or set(table) != {"chain"}:
        raise DesignError(f"{path}: needs [[chain]] entries and nothing else")
    chains, flavours = [], set()
    for number, entry in enumerate(entries, 1):
        where = f"{path} chain {number}"
        if not isinstance(entry, dict) or set(entry) - {"flavour", "seeds", "stages"}:
            raise DesignError(f"{where}: keys are flavour, seeds and stages")
        flavour = _require(entry, "flavour", str, where)
        if flavour not in kitmod.FLAVOURS or flavour in flavours:
            raise DesignError(f"{where}: flavour {flavour!r} is unknown or given twice")
        flavours.add(flavour)
        seeds = _require(entry, "seeds", list, where)
        counts = entry.get("stages", {})
        if not seeds or len(set(seeds)) != len(seeds) or \
                not all(isinstance(seed, int) and not isinstance(seed, bool) for seed in seeds):
            raise DesignError(f"{where}: seeds {seeds!r} must be distinct integers")
        if not isinstance(counts, dict) or set(counts) - {str(seed) for seed in seeds}:
            raise DesignError(f"{where}: stages {counts!r} must name seeds of the chain")
        for seed in seeds:
            count = counts.get(str(seed))
            if count is not None and (not isinstance(count, int) or not STAGES_MIN <= count <= STAGES_MAX):
                raise DesignError(f"{where}: seed {seed} has {count!r} stages, a design has {STAGES_MIN} to "
                                  f"{STAGES_MAX}")
            chains.append(Chain(flavour, seed, count))
    return chains


def draw_set(chains: list[Chain], libraries: Path, groups=None, lengths=LENGTHS_UM) -> list[Design]:
    """Every chain at every length in every layer group."""
    return [draw(chain.flavour, chain.seed, flavour_library(libraries, chain.flavour), group, length,
                 chain.stages)
            for chain in chains for group in (groups or GROUPS) for length in lengths]


def design_name(flavour: str, seed: int, group: str, length_um: float) -> str:
    return f"path_{flavour}_{seed}_{group}_{length_label(length_um)}"


_NAME = re.compile(r"^path_(" + "|".join(kitmod.FLAVOURS) + r")_(\d+)_")


def is_drawn(name: str) -> bool:
    """Whether a design's name is that of a drawn design, which written cases do not carry."""
    return _NAME.match(name) is not None


def chain_of(name: str) -> tuple[str, int]:
    """The flavour and seed that a drawn design's name carries."""
    match = _NAME.match(name)
    if match is None:
        raise DesignError(f"{name!r} is not the name of a drawn design")
    return match.group(1), int(match.group(2))


def set_names(chains: list[Chain], lengths=LENGTHS_UM) -> list[str]:
    """The name of every design of the set, with no library needed."""
    return [design_name(chain.flavour, chain.seed, group, length)
            for chain in chains for group in GROUPS for length in lengths]


def command_words(design: Design, stages: int | None) -> str:
    words = f"oswirepath design {design.flavour} --seed {design.seed} --group {design.wires[0].group} " \
            f"--length {design.wires[0].length_um:g}"
    return words + (f" --stages {stages}" if stages is not None else "")
