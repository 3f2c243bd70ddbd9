"""OpenSTA timing of a path design: the worst path, its pins from the Tcl path API and a stage table."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .designs import INPUT_PORT, OUTPUT_PORT, Design, unused_outputs
from ..cells.header import HeaderError, TimingGroup, read_timing_groups
from ..tools import ToolError, ToolWarning, finite_number, render, run_tool

MATCH_PS = 0.01
SUM_PS = 0.01
EDGES = {"^": "rise", "v": "fall"}

_POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+)$")
_EDGE = re.compile(r"^edge (\S+) (\S+) (\S+) ([01]) (\S+) (\S+) (\S+) \{([^{}]*)\}$")
_PATH_ARRIVAL = re.compile(r"^path_arrival (\S+)$", re.MULTILINE)
_DCALC = re.compile(r"^dcalc (begin|end) (\S+)$")
_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_FIGURE = re.compile(r"^(?:[-|]+\s*)?(input_net_transition|total_output_net_capacitance|Delay|Slew|"
                     r"Driver waveform slew)\s*=\s*(\S+)$")
_PI_MODEL = re.compile(r"^Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)$")
_TABLE_LOADS = re.compile(r"^\|((?:\s+\S+)+)$")
_TABLE_ROW = re.compile(r"^(\S+)\s*\|((?:\s+\S+)+)$")
TABLE_DIGITS_PS = 1e-4


class TimingError(Exception):
    pass


class SdfWarning(TimingError):
    """OpenSTA warned while reading back an SDF that it wrote."""


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    arrival_ps: float
    slew_ps: float


@dataclass
class DcalcBlock:
    """One arc of a pin pair as report_dcalc prints it; the delay figures are those of the delay table."""

    from_pin: str
    from_edge: str
    to_pin: str
    to_edge: str
    figures: dict[str, list[float]] = field(default_factory=dict)
    loads: tuple[float, ...] = ()
    rows: list[tuple[float, tuple[float, ...]]] = field(default_factory=list)
    slew_loads: tuple[float, ...] = ()
    slew_rows: list[tuple[float, tuple[float, ...]]] = field(default_factory=list)
    pi_c2: float | None = None
    pi_c1: float | None = None

    def first(self, name: str, where: str) -> float:
        values = self.figures.get(name)
        if not values:
            raise TimingError(f"{where}: report_dcalc block {self.label} has no {name}")
        return values[0]

    @property
    def label(self) -> str:
        return f"{self.from_pin} {self.from_edge} -> {self.to_pin} {self.to_edge}"

    def in_delay_table(self) -> bool:
        return "Delay" not in self.figures

    def in_slew_table(self) -> bool:
        return "Delay" in self.figures and "Slew" not in self.figures


@dataclass(frozen=True)
class GraphArc:
    """One timing arc of the timing graph with the delay that OpenSTA holds for it."""

    from_pin: str
    to_pin: str
    role: str
    disabled: bool
    from_edge: str
    to_edge: str
    delay_ps: float
    cond: str

    def side_levels(self, where: str) -> dict[str, int]:
        """The side levels of the arc's condition, which OpenSTA prints as (A1*!B1)*!B2."""
        if self.cond == "default":
            return {}
        levels = {}
        for literal in self.cond.replace("(", "").replace(")", "").replace(" ", "").split("*"):
            name = literal.lstrip("!")
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) or literal.count("!") > 1 or name in levels:
                raise TimingError(f"{where}: cannot read the arc condition {self.cond!r}")
            levels[name] = 0 if literal.startswith("!") else 1
        return levels


@dataclass(frozen=True)
class StageMiss:
    """A stage whose report_dcalc block prints another delay than the timing graph holds.

    Where the driver's pi model has C2 = 0 (every metal 1 net) OpenSTA 3.1.0 times the stage with
    its zero-C2 model but prints the table at Ceff = C1, so such a gap is the tool's and is listed.
    """

    text: str
    gap_ps: float
    zero_c2: bool

    def __str__(self) -> str:
        return self.text


@dataclass(frozen=True)
class StageRow:
    stage: int
    instance: str
    cell: str
    input: str
    output: str
    when: str
    edge: str
    input_slew_ps: float
    load_ff: float
    gate_ps: float
    dcalc_ps: float
    wire_ps: float
    off_table: str


def _number(text: str, where: str) -> float:
    return finite_number(text, where, TimingError)


def parse_points(text: str) -> list[Point]:
    """Pins of the path from the startpoint to the endpoint, with arrival and slew in ps."""
    points = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        match = _POINT.match(line)
        if match is None or match.group(2) not in EDGES:
            raise TimingError(f"unreadable path point: {line!r}")
        pin, edge = match.group(1), EDGES[match.group(2)]
        arrival = _number(match.group(3), f"arrival at {pin}") * 1e12
        slew = _number(match.group(4), f"slew at {pin}") * 1e12
        points.append(Point(pin, edge, arrival, slew))
    if not points:
        raise TimingError("sta printed no path points")
    return points[::-1]


def parse_edges(text: str) -> list[GraphArc]:
    arcs = []
    for line in text.splitlines():
        if not line.startswith("edge "):
            continue
        match = _EDGE.match(line)
        if match is None or match.group(5) not in EDGES or match.group(6) not in EDGES:
            raise TimingError(f"unreadable graph arc: {line!r}")
        from_pin, to_pin, role, disabled, from_edge, to_edge, delay, cond = match.groups()
        arcs.append(GraphArc(from_pin, to_pin, role, disabled == "1", EDGES[from_edge], EDGES[to_edge],
                             _number(delay, f"arc {from_pin} -> {to_pin}") * 1e12, cond))
    if not arcs:
        raise TimingError("sta printed no graph arcs")
    return arcs


_UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)Found (\d+) partially unannotated drivers\.",
                          re.MULTILINE)


def check_annotation(text: str, expected: set[str], where: str) -> None:
    """Every driver carries SPEF parasitics except the ports, the receiver and unconnected outputs, whose
    nets have no wire."""
    found = _UNANNOTATED.findall(text)
    if len(found) != 1:
        raise TimingError(f"{where}: sta printed no readable parasitic annotation report")
    count, names, partial = found[0]
    names = {name.strip() for name in names.splitlines() if name.strip()}
    if int(count) != len(names) or names != expected or int(partial) != 0:
        missing = sorted(names - expected)
        raise TimingError(f"{where}: drivers without parasitics {sorted(names)}, expected {sorted(expected)}"
                          + (f" (nets of {', '.join(missing)} missing from the SPEF)" if missing else "")
                          + (f", {partial} partly annotated" if int(partial) else ""))


def parse_path_arrival(text: str) -> float:
    """The data arrival time of the path end, in ps."""
    found = _PATH_ARRIVAL.findall(text)
    if len(found) != 1:
        raise TimingError(f"sta printed {len(found)} path arrivals, need one")
    return _number(found[0], "path arrival") * 1e12


def parse_dcalc(text: str) -> dict[str, list[DcalcBlock]]:
    """report_dcalc blocks of each instance, in the order printed."""
    blocks: dict[str, list[DcalcBlock]] = {}
    instance = None
    current: DcalcBlock | None = None
    for line in text.splitlines():
        stripped = line.strip()
        if match := _DCALC.match(stripped):
            kind, name = match.groups()
            if kind == "begin":
                if instance is not None:
                    raise TimingError(f"report_dcalc of {instance} has no end")
                instance, current = name, None
                blocks[name] = []
            else:
                if name != instance:
                    raise TimingError(f"report_dcalc end of {name} inside {instance}")
                instance = None
            continue
        if instance is None:
            continue
        if match := _ARC.match(stripped):
            current = DcalcBlock(match.group(1), EDGES[match.group(2)], match.group(3), EDGES[match.group(4)])
            blocks[instance].append(current)
        elif current is not None and (match := _PI_MODEL.match(stripped)):
            current.pi_c2 = _number(match.group(1), f"{instance} pi model C2")
            current.pi_c1 = _number(match.group(3), f"{instance} pi model C1")
        elif current is not None and (match := _FIGURE.match(stripped)):
            name = match.group(1)
            current.figures.setdefault(name, []).append(_number(match.group(2), f"{instance} {name}"))
        elif current is not None and (match := _TABLE_LOADS.match(stripped)):
            loads = tuple(_number(word, f"{instance} load index") for word in match.group(1).split())
            if current.in_delay_table():
                current.loads = loads
            elif current.in_slew_table():
                current.slew_loads = loads
        elif current is not None and (match := _TABLE_ROW.match(stripped)):
            row = (_number(match.group(1), f"{instance} slew index"),
                   tuple(_number(word, f"{instance} table") for word in match.group(2).split()))
            if current.in_delay_table():
                current.rows.append(row)
            elif current.in_slew_table():
                current.slew_rows.append(row)
    if instance is not None:
        raise TimingError(f"report_dcalc of {instance} has no end")
    return blocks


def off_table(slew_ps: float, load_ff: float, slews: tuple[float, ...], loads: tuple[float, ...]) -> str:
    """Which lookup axis the slew and load leave, or an empty string when both lie within the table."""
    flags = []
    if not slews[0] <= slew_ps <= slews[-1]:
        flags.append(f"slew {slew_ps:.4g} outside {slews[0]:g}..{slews[-1]:g}")
    if not loads[0] <= load_ff <= loads[-1]:
        flags.append(f"load {load_ff:.4g} outside {loads[0]:g}..{loads[-1]:g}")
    return "; ".join(flags)


def block_whens(block: DcalcBlock, groups: list[TimingGroup], where: str) -> list[str]:
    """The when of each Liberty timing group whose delay and slew tables hold the entries that the
    block printed.

    report_dcalc labels no block with its when, and prints the arcs of a pin pair in an order of its
    own, so a block is known by its tables: the two slew and two load indices around the lookup and
    the four entries there. The default arc's delay table equals that of its worst state, but its
    slew table can come from another state, which changes the effective capacitance and so the
    delay. A block whose two tables are both another group's holds that group's tables too.
    """
    if len(block.loads) < 1 or not block.rows:
        raise TimingError(f"{where}: report_dcalc block {block.label} printed no delay table")
    if len(block.slew_loads) < 1 or not block.slew_rows:
        raise TimingError(f"{where}: report_dcalc block {block.label} printed no slew table")
    table_name = "cell_rise" if block.to_edge == "rise" else "cell_fall"
    slew_name = "rise_transition" if block.to_edge == "rise" else "fall_transition"

    def holds(table, printed_loads, printed_rows) -> bool:
        slews, loads, values = table
        for slew, printed in printed_rows:
            if len(printed) != len(printed_loads):
                return False
            for load, value in zip(printed_loads, printed):
                row = [i for i, index in enumerate(slews) if abs(index - slew) <= TABLE_DIGITS_PS]
                column = [j for j, index in enumerate(loads) if abs(index - load) <= TABLE_DIGITS_PS]
                if len(row) != 1 or len(column) != 1:
                    return False
                if abs(values[row[0]][column[0]] - value) > TABLE_DIGITS_PS + 1e-6 * abs(value):
                    return False
        return True

    whens = [group.when for group in groups
             if group.output == block.to_pin and group.related == block.from_pin
             and table_name in group.tables and slew_name in group.tables
             and holds(group.tables[table_name], block.loads, block.rows)
             and holds(group.tables[slew_name], block.slew_loads, block.slew_rows)]
    if not whens:
        raise TimingError(f"{where}: the tables of report_dcalc block {block.label} are none of the cell's "
                          f"{table_name} and {slew_name} pairs")
    return whens


def block_when(block: DcalcBlock, groups: list[TimingGroup], stage_when: str, where: str) -> str:
    """The when of the block's table, named by the stage's own state where two groups hold it."""
    whens = block_whens(block, groups, where)
    if stage_when in whens:
        return stage_when
    if len(whens) > 1:
        raise TimingError(f"{where}: the table of report_dcalc block {block.label} is that of {', '.join(whens)}")
    return whens[0]


def stage_table(design: Design, points: list[Point], dcalc: dict[str, list[DcalcBlock]], edges: list[GraphArc],
                cell_files: Path, path_arrival_ps: float) -> tuple[list[StageRow], list[StageMiss]]:
    """The stage rows, and a miss for each stage whose report_dcalc block prints another delay.

    Each gate and wire delay is the delay that the timing graph holds for the one arc that case
    analysis leaves enabled, and it must equal the path's arrival increment. That arc names the
    state OpenSTA used, which must be the design's, and the graph's delays must add up to the
    arrival of the path end. The report_dcalc block is the one that prints the table of that
    state, at the path's edges and slew.
    """
    by_pin = {point.pin: point for point in points}
    expected = [INPUT_PORT]
    for stage in design.stages:
        expected += [f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}"]
    expected.append(OUTPUT_PORT)
    if [point.pin for point in points] != expected:
        raise TimingError(f"{design.name}: the worst path runs through {[point.pin for point in points]}, "
                          f"the design's chain is {expected}")
    if abs(points[-1].arrival_ps - path_arrival_ps) > SUM_PS:
        raise TimingError(f"{design.name}: the arrival at {OUTPUT_PORT} is {points[-1].arrival_ps:.4f} ps, the path "
                          f"end gives {path_arrival_ps:.4f} ps")

    def graph_arc(start: Point, end: Point, role: str, where: str) -> GraphArc:
        found = [arc for arc in edges if arc.from_pin == start.pin and arc.to_pin == end.pin and arc.role == role
                 and not arc.disabled and arc.from_edge == start.edge and arc.to_edge == end.edge]
        if len(found) != 1:
            raise TimingError(f"{where}: {len(found)} enabled {role} arcs {start.pin} {start.edge} -> "
                              f"{end.pin} {end.edge} in the timing graph, need one")
        increment = end.arrival_ps - start.arrival_ps
        if abs(found[0].delay_ps - increment) > MATCH_PS:
            raise TimingError(f"{where}: the graph holds {found[0].delay_ps:.4f} ps for {start.pin} -> {end.pin}, "
                              f"the path adds {increment:.4f} ps")
        return found[0]

    lead = graph_arc(points[0], points[1], "wire", f"{design.name} input net").delay_ps
    rows, problems, total = [], [], points[0].arrival_ps + lead
    for index, stage in enumerate(design.stages):
        where = f"{design.name} stage {index + 1} ({stage.instance} {stage.cell})"
        start = by_pin[f"{stage.instance}/{stage.input}"]
        end = by_pin[f"{stage.instance}/{stage.output}"]
        receiver = points[points.index(end) + 1]
        used = graph_arc(start, end, "combinational", where)
        wire = graph_arc(end, receiver, "wire", where)
        total += used.delay_ps + wire.delay_ps
        if used.side_levels(where) != dict(stage.side):
            raise TimingError(f"{where}: OpenSTA uses the arc of {used.cond}, the design holds "
                              f"{stage.when or 'no side input'}")
        when = stage.when or "default"

        # the report_dcalc block of the arc used: its table and its delay must both agree
        cell_file = Path(cell_files) / f"{stage.cell}.lib"
        candidates = [block for block in dcalc.get(stage.instance, [])
                      if block.from_edge == start.edge and block.to_edge == end.edge]
        if not candidates:
            raise TimingError(f"{where}: report_dcalc printed no block of {start.edge} -> {end.edge}")
        try:
            groups = read_timing_groups(cell_file, stage.cell)
            own = [block for block in candidates if when in block_whens(block, groups, where)]
        except HeaderError as error:
            raise TimingError(f"{where}: {error}") from None
        state = [group for group in groups if (group.output, group.related, group.when) ==
                 (stage.output, stage.input, when)]
        if len(state) != 1:
            raise TimingError(f"{where}: {cell_file} has {len(state)} timing groups of {stage.input} -> "
                              f"{stage.output} when {when}, need one")
        slews, loads, _ = state[0].tables["cell_rise" if end.edge == "rise" else "cell_fall"]
        if not own:
            raise TimingError(f"{where}: no report_dcalc block holds the table of {when}")

        # the default arc's table can equal its state's, so two blocks may hold it, but never with two delays
        printed = [block.first("Delay", where) for block in own]
        if max(printed) - min(printed) > MATCH_PS:
            raise TimingError(f"{where}: report_dcalc blocks with the table of {when} print "
                              f"{', '.join(f'{value:.4f}' for value in printed)} ps")
        block = own[0]
        slew = block.first("input_net_transition", where)
        if abs(slew - start.slew_ps) > MATCH_PS:
            raise TimingError(f"{where}: report_dcalc block {block.label} takes an input slew of {slew:.4f} ps, "
                              f"the path has {start.slew_ps:.4f} ps at {start.pin}")
        dcalc_ps = printed[0]
        load = block.first("total_output_net_capacitance", where)
        gap = abs(dcalc_ps - used.delay_ps)
        if gap > MATCH_PS:
            # the stage fails and stays in the table, so that the miss can be read
            c2 = block.pi_c2
            problems.append(StageMiss(
                f"{stage.instance} {stage.cell} {stage.input}->{stage.output} {start.edge}->{end.edge}: "
                f"{gap:.3f} ps off, graph {used.delay_ps:.4f} ps, report_dcalc {dcalc_ps:.4f} ps, "
                + (f"pi model C2 {c2:g} fF" if c2 is not None else "no pi model"), gap, c2 == 0.0))
        rows.append(StageRow(index + 1, stage.instance, stage.cell, stage.input, stage.output, when,
                             end.edge, start.slew_ps, load, used.delay_ps, dcalc_ps,
                             wire.delay_ps, off_table(slew, load, slews, loads)))

    if abs(total - path_arrival_ps) > SUM_PS:
        raise TimingError(f"{design.name}: the graph's arc delays add up to {total:.4f} ps, the path arrival is "
                          f"{path_arrival_ps:.4f} ps")
    return rows, problems


@dataclass
class Timing:
    design: Design
    points: list[Point]
    rows: list[StageRow]
    problems: list[StageMiss]
    folder: Path
    sdf: Path

    @property
    def arrival_ps(self) -> float:
        return self.points[-1].arrival_ps - self.points[0].arrival_ps


@dataclass(frozen=True)
class PathDeck:
    """Where write_path_spice puts the path's deck, and the flat subcircuits and models it names."""

    prefix: Path
    subckt: Path
    models: Path

    @property
    def deck(self) -> Path:
        return self.prefix.parent / f"{self.prefix.name}_1.sp"

    @property
    def cells(self) -> Path:
        return self.prefix.parent / f"{self.prefix.name}_1.subckt"


def time_design(design: Design, liberty: Path, verilog: Path, sdc: Path, spef: Path, folder: Path,
                cell_files: Path = Path("lib/cells"), spice: PathDeck | None = None) -> Timing:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / f"{design.name}.sdf"
    script = render("sta_stages.tcl", folder / "stages.tcl", design=design.name, input=INPUT_PORT,
                     output=OUTPUT_PORT, liberty=Path(liberty).resolve(), verilog=Path(verilog).resolve(),
                     sdc=Path(sdc).resolve(), spef=Path(spef).resolve(), sdf=sdf.resolve(), stages=design.stages,
                     spice=spice)
    try:
        text = run_tool("sta", ["-no_init", "-no_splash", "-exit", script.name], folder, "stages")
    except ToolError as error:
        raise TimingError(f"{design.name}: {error}") from None
    if "oswirepath: done" not in text:
        raise TimingError(f"{design.name}: sta stopped before the end of its script (see {folder / 'stages.log'})")
    points = parse_points(text)
    receiver = design.stages[-1]
    # an unconnected output still counts as a driver, with no net to annotate
    check_annotation(text, set(design.input_ports) | {f"{receiver.instance}/{receiver.output}"}
                     | unused_outputs(design, liberty), design.name)
    rows, problems = stage_table(design, points, parse_dcalc(text), parse_edges(text), cell_files,
                                 parse_path_arrival(text))
    if spice is not None and not (spice.deck.is_file() and spice.cells.is_file()):
        raise TimingError(f"{design.name}: write_path_spice wrote no {spice.deck.name} and {spice.cells.name}")
    return Timing(design, points, rows, problems, folder, sdf)


def format_table(timing: Timing) -> str:
    lines = [f"{timing.design.name}: arrival {timing.arrival_ps:.3f} ps at {OUTPUT_PORT}",
             f"{'stage':>5} {'cell':24} {'arc':8} {'when':22} {'edge':4} {'slew ps':>9} {'load fF':>8} "
             f"{'gate ps':>9} {'dcalc ps':>9} {'wire ps':>9}  off-table"]
    for row in timing.rows:
        lines.append(f"{row.stage:>5} {row.cell:24} {row.input + '->' + row.output:8} {row.when:22} {row.edge:4} "
                     f"{row.input_slew_ps:9.3f} {row.load_ff:8.3f} {row.gate_ps:9.3f} {row.dcalc_ps:9.3f} "
                     f"{row.wire_ps:9.3f}  {row.off_table or '-'}")
    lines += [f"  failed stage: {problem}" for problem in timing.problems]
    return "\n".join(lines)


# SDF written by OpenSTA and read back

_TIMESCALE = re.compile(r"\(TIMESCALE\s+(1|10|100)(fs|ps|ns)\)")
_SCALE_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3}
_INSTANCE = re.compile(r"\(INSTANCE\s+([^)\s]*)\)")
_ARRIVAL = re.compile(r"^arrival (\S+)$", re.MULTILINE)


def sdf_iopath_ps(text: str, instance: str, input_pin: str, output_pin: str, edge: str) -> float:
    """The worst delay of the IOPATH of one instance with no COND, for the output edge, in ps."""
    scale = _TIMESCALE.search(text)
    if scale is None:
        raise TimingError("SDF has no TIMESCALE")
    factor = float(scale.group(1)) * _SCALE_PS[scale.group(2)]
    starts = [match for match in _INSTANCE.finditer(text) if match.group(1) == instance]
    if len(starts) != 1:
        raise TimingError(f"SDF has {len(starts)} cells of instance {instance}")
    body = text[starts[0].end():]
    following = _INSTANCE.search(body)
    body = body[:following.start()] if following else body

    if re.search(r"\(COND\b", body):
        raise TimingError(f"SDF: instance {instance} has COND entries; the check takes a stage with one arc")
    iopath = re.compile(r"\(\s*IOPATH\s+" + re.escape(input_pin) + r"\s+" + re.escape(output_pin)
                        + r"\s+\(([^()]*)\)\s+\(([^()]*)\)\s*\)")
    found = list(iopath.finditer(body))
    if len(found) != 1:
        raise TimingError(f"SDF: instance {instance} has {len(found)} IOPATH {input_pin} {output_pin} entries")
    triple = found[0].group(1 if edge == "rise" else 2)
    values = [part for part in triple.split(":") if part.strip()]
    if not values:
        raise TimingError(f"SDF: IOPATH {instance} {input_pin} {output_pin} {edge} is empty")
    try:
        return max(float(value) for value in values) * factor
    except ValueError:
        raise TimingError(f"SDF: IOPATH {instance} {input_pin} {output_pin} {edge} is garbled: {triple!r}") from None


def read_back_sdf(timing: Timing, liberty: Path, verilog: Path, sdc: Path) -> float:
    """Time the design again from its written SDF with no warning and return the path arrival in ps."""
    script = render("sta_sdf.tcl", timing.folder / "sdf.tcl", design=timing.design.name, input=INPUT_PORT,
                     output=OUTPUT_PORT, liberty=Path(liberty).resolve(), verilog=Path(verilog).resolve(),
                     sdc=Path(sdc).resolve(), sdf=timing.sdf.resolve())
    try:
        text = run_tool("sta", ["-no_init", "-no_splash", "-exit", script.name], timing.folder, "sdf")
    except ToolWarning as warning:
        raise SdfWarning(f"read_sdf printed {len(warning.problems)} warnings, the first: {warning.problems[0]}") \
            from None
    except ToolError as error:
        raise TimingError(f"{timing.design.name}: {error}") from None
    arrivals = _ARRIVAL.findall(text)
    if "oswirepath: done" not in text or len(arrivals) != 1:
        raise TimingError(f"{timing.design.name}: sta printed no arrival from the SDF (see {timing.folder / 'sdf.log'})")
    return _number(arrivals[0], f"{timing.design.name} SDF arrival") * 1e12
