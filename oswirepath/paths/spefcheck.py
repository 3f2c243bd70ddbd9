"""The spef bench: totals of written SPEF nets against length times the per-micron value times the multiplier."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .spef import PinRef, Wire, write_spef
from .wires import WireRC, scenario

# fixed nets: one file per layer group and scenario, three lengths each (4, 10 and 20 sections)
BENCH_FILES = (("m1", "rho4"), ("m2m3", "rho4"), ("m2m3", "rho5"))
BENCH_LENGTHS_UM = (0.162, 5.0, 200.0)

_UNITS = {"R_UNIT": {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6},
          "C_UNIT": {"FF": 1.0, "PF": 1e3, "NF": 1e6}}


class SpefCheckError(Exception):
    pass


@dataclass(frozen=True)
class NetTotals:
    resistance_ohm: float
    capacitance_ff: float


def _float(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise SpefCheckError(f"{where}: {text!r} is not a number") from None


def read_totals(text: str, source: str) -> dict[str, NetTotals]:
    """Sum of every resistor and ground capacitor of each D_NET, in ohm and fF by the file's own units."""
    scales = {}
    for key, units in _UNITS.items():
        match = re.search(rf"^\*{key}\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
        if match is None:
            raise SpefCheckError(f"{source}: no *{key}")
        unit = match.group(2).upper()
        if unit not in units:
            raise SpefCheckError(f"{source}: *{key} unit {match.group(2)!r} is not one of {', '.join(units)}")
        scales[key] = _float(match.group(1), f"{source} *{key}") * units[unit]

    totals: dict[str, NetTotals] = {}
    net, section, resistance, capacitance = None, None, 0.0, 0.0
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source} line {number}"
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        if words[0] == "*D_NET":
            if net is not None:
                raise SpefCheckError(f"{where}: *D_NET {words[1:2]} inside net {net}")
            net, section, resistance, capacitance = words[1], None, 0.0, 0.0
        elif words[0] == "*END":
            if net is None:
                raise SpefCheckError(f"{where}: *END outside a net")
            totals[net] = NetTotals(resistance * scales["R_UNIT"], capacitance * scales["C_UNIT"])
            net = None
        elif net is not None and words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif net is not None and section == "*CAP":
            # a coupling capacitor has two nodes; this bench writes none
            if len(words) != 3:
                raise SpefCheckError(f"{where}: capacitor line {line.strip()!r} is not INDEX NODE VALUE")
            capacitance += _float(words[2], where)
        elif net is not None and section == "*RES":
            if len(words) != 4:
                raise SpefCheckError(f"{where}: resistor line {line.strip()!r} is not INDEX NODE NODE VALUE")
            resistance += _float(words[3], where)
    if net is not None:
        raise SpefCheckError(f"{source}: net {net} has no *END")
    if not totals:
        raise SpefCheckError(f"{source}: no nets")
    return totals


def hand_totals(rc: WireRC, group: str, scenario_name: str, length_um: float) -> NetTotals:
    """Resistance and capacitance of one wire by hand: no ladders, only length times the per-micron values."""
    multiplier = scenario(scenario_name)
    if group == "m1":
        r_per_um, c_per_um = rc.resistance["M1"], rc.capacitance["M1"]
        resistance = length_um * r_per_um * 1e3 * multiplier.multiplier("M1")
        return NetTotals(resistance, length_um * c_per_um)
    half = length_um / 2
    metal = half * (rc.resistance["M2"] * multiplier.multiplier("M2") + rc.resistance["M3"] * multiplier.multiplier("M3"))
    vias = 2 * rc.via_resistance["V1"] + rc.via_resistance["V2"]
    return NetTotals((metal + vias) * 1e3, half * (rc.capacitance["M2"] + rc.capacitance["M3"]))


def bench_net(length_um: float) -> str:
    return "w" + f"{length_um:g}".replace(".", "p")


def run_bench(rc: WireRC, folder: Path) -> tuple[float, list[str]]:
    """Write the fixed nets, read them back, and return the worst error in percent with one line per net."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    worst, lines = 0.0, []
    for group, scenario_name in BENCH_FILES:
        wires = [Wire(bench_net(length), PinRef("d", "Y", "INVx1_ASAP7_75t_R"), PinRef("r", "A", "INVx1_ASAP7_75t_R"),
                      group, length) for length in BENCH_LENGTHS_UM]
        path = write_spef(folder / f"{group}_{scenario_name}.spef", f"{group}_{scenario_name}", wires, rc,
                          scenario(scenario_name))
        totals = read_totals(path.read_text(), str(path))
        for length in BENCH_LENGTHS_UM:
            net = bench_net(length)
            if net not in totals:
                raise SpefCheckError(f"{path}: net {net} missing")
            written, hand = totals[net], hand_totals(rc, group, scenario_name, length)
            errors = []
            for value, expected in ((written.resistance_ohm, hand.resistance_ohm),
                                    (written.capacitance_ff, hand.capacitance_ff)):
                if expected <= 0:
                    raise SpefCheckError(f"{group} {scenario_name} {length} um: hand value {expected} is not positive")
                errors.append(abs(value - expected) / expected * 100)
            worst = max(worst, *errors)
            lines.append(f"{group} {scenario_name} {length:g} um: R {written.resistance_ohm:.6g} ohm against "
                         f"{hand.resistance_ohm:.6g} ({errors[0]:.3g}%), C {written.capacitance_ff:.6g} fF against "
                         f"{hand.capacitance_ff:.6g} ({errors[1]:.3g}%)")
    return worst, lines
