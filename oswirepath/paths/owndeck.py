"""The project's own SPICE deck of a path design, to cross-check the deck OpenSTA writes."""

from __future__ import annotations

import math
import re
from pathlib import Path

from ..cells import kit as kitmod
from ..tools import templates
from .designs import INPUT_PORT, OUTPUT_PORT, Design, Stage
from .spef import network
from .wires import Scenario, WireRC

EDGES = ("rise", "fall")
SUPPLIES = ("VDD", "VSS")
SLEW_SPAN = 0.8

# A SPICE port list carries no direction, so the outputs of the kit's path cells are listed here.
OUTPUTS = {"FAx1": ("CON", "SN")}
SINGLE_OUTPUT = ("Y",)

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class OwnDeckError(Exception):
    pass


def pin_node(pin: str) -> str:
    if pin in (INPUT_PORT, OUTPUT_PORT):
        return pin
    instance, slash, name = pin.partition("/")
    if not slash or not instance or not name or "/" in name:
        raise OwnDeckError(f"pin {pin!r} is neither a port nor INSTANCE/PIN")
    return f"{instance}_{name}"


def _number(value: float) -> str:
    return f"{value:.9g}"


def _port_orders(flat_file: Path) -> dict[str, list[str]]:
    try:
        text = Path(flat_file).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise OwnDeckError(f"{flat_file}: cannot read ({error})") from None
    orders = {}
    for line in text.splitlines():
        match = _SUBCKT.match(line.strip())
        if match:
            orders[match.group(1)] = match.group(2).split()
    return orders


def _instance(stage: Stage, ports: list[str], flat_file: Path) -> tuple[list[str], list[str]]:
    """The deck nodes of one stage in port order, and the pins that sit on them."""
    try:
        base, _ = kitmod.split_cell_name(stage.cell)
    except kitmod.KitError as error:
        raise OwnDeckError(f"{stage.instance}: {error}") from None
    side = {pin for pin, _ in stage.side}
    for pin in sorted(side | {stage.input, stage.output}):
        if pin not in ports:
            raise OwnDeckError(f"{stage.instance}: {pin} is not a port of {stage.cell} in {flat_file}")

    nodes, pins = [], []
    for port in ports:
        if port.upper() in SUPPLIES:
            nodes.append(port.lower())
            continue
        if port not in side | {stage.input, stage.output} | set(OUTPUTS.get(base, SINGLE_OUTPUT)):
            raise OwnDeckError(f"{stage.instance}: port {port} of {stage.cell} in {flat_file} is neither "
                               f"supply, input, output, side input nor another output")
        pins.append(f"{stage.instance}/{port}")
        nodes.append(pin_node(pins[-1]))
    return nodes, pins


def deck_text(design: Design, flat_file: Path, models: Path, rc: WireRC, scenario: Scenario, vdd: float,
              temp_c: float, start_edge: str, transition_ps: float, stop_ps: float, limit_ps: float,
              measures: list[tuple[str, str, str]], gear: bool = False) -> str:
    """measures: (measurement name, pin as OpenSTA names it e.g. 's3/A2', 'in' or 'out', edge 'rise'|'fall')"""
    if start_edge not in EDGES:
        raise OwnDeckError(f"{design.name}: start edge {start_edge!r} is not one of {', '.join(EDGES)}")
    for label, value in (("transition", transition_ps), ("stop", stop_ps), ("limit", limit_ps)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise OwnDeckError(f"{design.name}: {label} {value!r} ps is not a positive number")

    # instances
    orders = _port_orders(flat_file)
    instances, sources, known = [], [], {INPUT_PORT, OUTPUT_PORT}
    for stage in design.stages:
        if stage.cell not in orders:
            raise OwnDeckError(f"{design.name}: cell {stage.cell} has no .subckt in {flat_file}")
        nodes, pins = _instance(stage, orders[stage.cell], flat_file)
        instances.append((f"x{stage.instance}", nodes, stage.cell))
        sources += [(stage.side_port(pin), _number(level * vdd)) for pin, level in stage.side]
        known.update(pins)

    # wires
    nets = []
    for wire in design.wire_plan():
        parasitics = network(wire, rc, scenario)
        elements = [(f"r{wire.net}_{index}", start.replace(":", "_"), end.replace(":", "_"), _number(ohms))
                    for index, (start, end, ohms) in enumerate(parasitics.resistors, 1)]
        charged = [(node, femto) for node, femto in parasitics.capacitance.items() if femto != 0.0]
        elements += [(f"c{wire.net}_{index}", node.replace(":", "_"), "0", _number(femto * 1e-15))
                     for index, (node, femto) in enumerate(charged, 1)]
        nets.append((f"{wire.net}, {wire.group} {wire.length_um:g} um", elements))

    # measurements
    lines = []
    for name, pin, edge in measures:
        if pin not in known:
            raise OwnDeckError(f"{design.name}: measurement {name} is of {pin!r}, not a pin of the design")
        if edge not in EDGES:
            raise OwnDeckError(f"{design.name}: measurement {name} has edge {edge!r}, not one of {', '.join(EDGES)}")
        lines.append((name, pin_node(pin), edge))

    first, last = design.stages[0], design.stages[-1]
    low, high = ("0", _number(vdd)) if start_edge == "rise" else (_number(vdd), "0")
    return templates().get_template("path.sp").render(
        title=design.name, models=models, cells=flat_file, temp=_number(temp_c), vdd=_number(vdd),
        ramp_from=low, ramp_to=high, ramp_ps=_number(transition_ps / SLEW_SPAN), start_edge=start_edge,
        launch=pin_node(f"{first.instance}/{first.input}"), capture=pin_node(f"{last.instance}/{last.output}"),
        load=_number(design.output_load_ff * 1e-15), sources=sources, instances=instances, nets=nets,
        measures=lines, half=_number(vdd / 2), stop=_number(stop_ps), limit=_number(limit_ps), gear=gear)
