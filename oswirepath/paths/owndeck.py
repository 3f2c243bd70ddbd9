"""The project's own SPICE deck of a path design, to cross-check the deck OpenSTA writes."""

from __future__ import annotations

import math
from pathlib import Path

from ..cells.header import HeaderError, read_pins
from ..cells.measure import EDGES
from ..cells.netlist import NetlistError, read_subckts
from ..tools import templates
from .designs import INPUT_PORT, OUTPUT_PORT, Design, Stage
from .pathsim import RAMP_SHARE
from .spef import network
from .wires import Scenario, WireRC

SUPPLIES = ("VDD", "VSS")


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
        return {name: subckt.ports for name, subckt in read_subckts(Path(flat_file).read_text()).items()}
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        raise OwnDeckError(f"{flat_file}: cannot read ({error})") from None


def _instance(stage: Stage, ports: list[str], outputs: tuple[str, ...], flat_file: Path) -> tuple[list[str], list[str]]:
    """The deck nodes of one stage in port order, and the pins that sit on them."""
    side = {pin for pin, _ in stage.side}
    for pin in sorted(side | {stage.input, stage.output}):
        if pin not in ports:
            raise OwnDeckError(f"{stage.instance}: {pin} is not a port of {stage.cell} in {flat_file}")

    nodes, pins = [], []
    for port in ports:
        if port.upper() in SUPPLIES:
            nodes.append(port.lower())
            continue
        if port not in side | {stage.input} | set(outputs):
            raise OwnDeckError(f"{stage.instance}: port {port} of {stage.cell} in {flat_file} is neither "
                               f"supply, input, output, side input nor another output")
        pins.append(f"{stage.instance}/{port}")
        nodes.append(pin_node(pins[-1]))
    return nodes, pins


def deck_text(design: Design, library: Path, flat_file: Path, models: Path, rc: WireRC, scenario: Scenario, vdd: float,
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
    # the path's stages, then the receiver of each spare output's copy
    for stage in (*design.stages, *design.spare_stages()):
        if stage.cell not in orders:
            raise OwnDeckError(f"{design.name}: cell {stage.cell} has no .subckt in {flat_file}")
        try:
            outputs = read_pins(library, stage.cell).outputs
        except HeaderError as error:
            raise OwnDeckError(f"{design.name}: {error}") from None
        nodes, pins = _instance(stage, orders[stage.cell], outputs, flat_file)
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
        ramp_from=low, ramp_to=high, ramp_ps=_number(transition_ps / RAMP_SHARE), start_edge=start_edge,
        launch=pin_node(f"{first.instance}/{first.input}"), capture=pin_node(f"{last.instance}/{last.output}"),
        load=_number(design.output_load_ff * 1e-15), sources=sources, instances=instances, nets=nets,
        measures=lines, half=_number(vdd / 2), stop=_number(stop_ps), limit=_number(limit_ps), gear=gear)
