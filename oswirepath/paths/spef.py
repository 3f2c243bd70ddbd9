"""SPEF for the wires of a path design: RC ladders in ohms and femtofarads under one resistivity scenario."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .wires import Scenario, WireError, WireRC, check_group

SECTION_UM = 0.5
SECTIONS_MIN = 4
SECTIONS_MAX = 20


@dataclass(frozen=True)
class PinRef:
    instance: str
    pin: str
    cell: str

    @property
    def node(self) -> str:
        return f"{self.instance}:{self.pin}"


@dataclass(frozen=True)
class Wire:
    net: str
    driver: PinRef
    receiver: PinRef
    group: str
    length_um: float

    def __post_init__(self):
        check_group(self.group)
        if not (isinstance(self.length_um, (int, float)) and math.isfinite(self.length_um) and self.length_um > 0):
            raise WireError(f"net {self.net}: length {self.length_um!r} um is not a positive number")


@dataclass
class Network:
    """Ground capacitance per node in fF and resistors in ohms, in the order they are written."""

    net: str
    capacitance: dict[str, float]
    resistors: list[tuple[str, str, float]]

    @property
    def total_capacitance(self) -> float:
        return sum(self.capacitance.values())


def sections(length_um: float) -> int:
    return min(SECTIONS_MAX, max(SECTIONS_MIN, math.ceil(length_um / SECTION_UM)))


def pieces(group: str, length_um: float) -> list[tuple[str, float]]:
    """Layer or via names from driver to receiver, with the length of each metal piece (0 for a via)."""
    check_group(group)
    if group == "m1":
        return [("M1", length_um)]
    half = length_um / 2
    return [("V1", 0.0), ("M2", half), ("V2", 0.0), ("M3", half), ("V1", 0.0)]


def network(wire: Wire, rc: WireRC, scenario: Scenario) -> Network:
    capacitance: dict[str, float] = {wire.driver.node: 0.0}
    resistors: list[tuple[str, str, float]] = []
    inner = 0

    def next_node() -> str:
        nonlocal inner
        inner += 1
        node = f"{wire.net}:{inner}"
        capacitance[node] = 0.0
        return node

    chain = pieces(wire.group, wire.length_um)
    node = wire.driver.node
    for index, (name, length) in enumerate(chain):
        last_piece = index == len(chain) - 1
        if length == 0.0:
            end = wire.receiver.node if last_piece else next_node()
            resistors.append((node, end, rc.via(name) * 1000.0))
            node = end
            continue

        # a ladder of pi sections, half of each section's capacitance at either end
        r_per_um, c_per_um = rc.layer(name)
        count = sections(length)
        r_section = r_per_um * 1000.0 * scenario.multiplier(name) * length / count
        c_half = c_per_um * length / count / 2
        for section in range(count):
            end = wire.receiver.node if last_piece and section == count - 1 else next_node()
            capacitance.setdefault(end, 0.0)
            capacitance[node] += c_half
            capacitance[end] += c_half
            resistors.append((node, end, r_section))
            node = end
    return Network(wire.net, capacitance, resistors)


def _number(value: float) -> str:
    return f"{value:.9g}"


def spef_text(design: str, wires: list[Wire], rc: WireRC, scenario: Scenario) -> str:
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE "none"',
        '*VENDOR "oswirepath"',
        '*PROGRAM "oswirepath spef"',
        f'*VERSION "{scenario.name}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// wires from {rc.source}, resistance scaled for {scenario.name}",
        "",
    ]
    nets = set()
    for wire in wires:
        if wire.net in nets:
            raise WireError(f"design {design}: net {wire.net} has two wires")
        nets.add(wire.net)
        parasitics = network(wire, rc, scenario)
        lines += [
            f"*D_NET {wire.net} {_number(parasitics.total_capacitance)}",
            "*CONN",
            f"*I {wire.driver.node} O *D {wire.driver.cell}",
            f"*I {wire.receiver.node} I *D {wire.receiver.cell}",
            "*CAP",
        ]
        lines += [f"{index} {node} {_number(value)}"
                  for index, (node, value) in enumerate(parasitics.capacitance.items(), 1)]
        lines.append("*RES")
        lines += [f"{index} {start} {end} {_number(value)}"
                  for index, (start, end, value) in enumerate(parasitics.resistors, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def write_spef(path: Path, design: str, wires: list[Wire], rc: WireRC, scenario: Scenario) -> Path:
    path = Path(path)
    path.write_text(spef_text(design, wires, rc, scenario))
    return path
