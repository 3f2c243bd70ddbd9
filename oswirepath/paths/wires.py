"""Per-layer wire resistance and capacitance of the flow's ASAP7 RC settings, and the resistivity scenarios."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

LAYERS = ("M1", "M2", "M3")
VIAS = ("V1", "V2")
GROUPS = ("m1", "m2m3")

# Ten log points from three gate pitches (0.162 um) to 200 um, cut to three significant digits.
LENGTHS_UM = (0.162, 0.357, 0.787, 1.73, 3.83, 8.45, 18.6, 41.1, 90.6, 200.0)

_LINE = re.compile(r"^\s*set_layer_rc\s+(.*)$")
_OPTION = re.compile(r"-(layer|via|resistance|capacitance)\s+(\S+)")


class WireError(Exception):
    pass


@dataclass(frozen=True)
class WireRC:
    """Resistance in kohm per micron (layers) or per cut (vias), capacitance in fF per micron."""

    source: str
    resistance: dict[str, float]
    capacitance: dict[str, float]
    via_resistance: dict[str, float]

    def layer(self, name: str) -> tuple[float, float]:
        if name not in self.resistance:
            raise WireError(f"{self.source}: no layer {name}")
        return self.resistance[name], self.capacitance[name]

    def via(self, name: str) -> float:
        if name not in self.via_resistance:
            raise WireError(f"{self.source}: no via {name}")
        return self.via_resistance[name]


def _value(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise WireError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise WireError(f"{where}: {text!r} is not a positive number")
    return value


def parse_rc(text: str, source: str) -> WireRC:
    resistance: dict[str, float] = {}
    capacitance: dict[str, float] = {}
    vias: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _LINE.match(line.split("#", 1)[0])
        if match is None:
            continue
        where = f"{source} line {number}"
        words = match.group(1).split()
        options = dict(_OPTION.findall(match.group(1)))
        if len(words) != 2 * len(options):
            raise WireError(f"{where}: cannot read {line.strip()!r}")

        if "layer" in options:
            name = options["layer"]
            if name not in LAYERS:
                continue
            for key in ("resistance", "capacitance"):
                if key not in options:
                    raise WireError(f"{where}: layer {name} has no -{key}")
            resistance[name] = _value(options["resistance"], f"{where} {name} resistance")
            capacitance[name] = _value(options["capacitance"], f"{where} {name} capacitance")
        elif "via" in options:
            name = options["via"]
            if name not in VIAS:
                continue
            if "resistance" not in options:
                raise WireError(f"{where}: via {name} has no -resistance")
            vias[name] = _value(options["resistance"], f"{where} {name} resistance")
        else:
            raise WireError(f"{where}: set_layer_rc names neither -layer nor -via")

    missing = [name for name in LAYERS if name not in resistance] + [name for name in VIAS if name not in vias]
    if missing:
        raise WireError(f"{source}: no set_layer_rc line for {', '.join(missing)}")
    return WireRC(source, resistance, capacitance, vias)


def read_rc(path: Path) -> WireRC:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WireError(f"{path}: cannot read ({error})") from None
    return parse_rc(text, str(path))


@dataclass(frozen=True)
class Scenario:
    """Copper resistivity of one size-effects case, normalised to bulk copper, for M1 and for M2-M3."""

    name: str
    specularity: float
    reflectivity: float
    thick_barrier: bool
    rho_m1: float
    rho_m2m3: float

    def multiplier(self, layer: str) -> float:
        nominal = SCENARIOS["rho4"]
        if layer == "M1":
            return self.rho_m1 / nominal.rho_m1
        if layer in ("M2", "M3"):
            return self.rho_m2m3 / nominal.rho_m2m3
        raise WireError(f"scenario {self.name}: no multiplier for layer {layer!r}")


# "Impact of Size Effects in Local Interconnects for Future Technology Nodes: A Study Based on
# Full-Chip Layouts", Table II, 7 nm columns. Wire resistance is scaled by each value over rho4.
SCENARIOS = {
    scenario.name: scenario
    for scenario in (
        Scenario("rho1", 0.0, 0.43, False, 10.0, 9.93),
        Scenario("rho2", 0.2, 0.3, False, 7.04, 6.98),
        Scenario("rho3", 0.25, 0.13, False, 4.96, 4.89),
        Scenario("rho4", 0.72, 0.0, False, 3.41, 3.36),
        Scenario("rho5", 0.0, 0.43, True, 13.9, 13.8),
    )
}


def scenario(name: str) -> Scenario:
    if name not in SCENARIOS:
        raise WireError(f"unknown scenario {name!r}, expected one of {', '.join(SCENARIOS)}")
    return SCENARIOS[name]


def check_group(group: str) -> str:
    if group not in GROUPS:
        raise WireError(f"unknown layer group {group!r}, expected one of {', '.join(GROUPS)}")
    return group
