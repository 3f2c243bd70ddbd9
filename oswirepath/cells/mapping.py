"""A small design mapped by Yosys onto one flavour library, proved equivalent and timed in OpenSTA."""

from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..tools import ToolError, render, run_tool

PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"

_INSTANCE = re.compile(r"^\s+(\S+)\s+(\S+)\s*\($")
_POINT = re.compile(r"^(Startpoint|Endpoint): (\S+)")
_ARRIVAL = re.compile(r"^\s*(\S+)\s+data arrival time\s*$")


# the runner's errors are the mapping's own
MappingError = ToolError


@dataclass(frozen=True)
class WorstPath:
    startpoint: str
    endpoint: str
    arrival_ps: float
    report: str


def map_design(rtl: Path, top: str, liberty: Path, folder: Path) -> Path:
    """Synthesise the RTL and map it with ABC onto the library; return the mapped netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}_mapped.v"
    script = render("yosys_map.ys", folder / "map.ys", rtl=Path(rtl).resolve(), top=top,
                     liberty=Path(liberty).resolve(), netlist=netlist.resolve())
    run_tool("yosys", ["-s", script.name], folder, "map")
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist {netlist}")
    return netlist


def prove_equivalent(rtl: Path, top: str, netlist: Path, liberty: Path, folder: Path) -> None:
    """Prove the mapped netlist equal to the RTL, with the cell logic read from the library's functions."""
    folder.mkdir(parents=True, exist_ok=True)
    name = f"equiv_{Path(liberty).stem}"
    script = render("yosys_equiv.ys", folder / f"{name}.ys", rtl=Path(rtl).resolve(), top=top,
                     liberty=Path(liberty).resolve(), netlist=Path(netlist).resolve())
    text = run_tool("yosys", ["-s", script.name], folder, name)
    if PROOF_PASSED not in text:
        raise MappingError(f"yosys {name} ended without a passed proof (see {folder / name}.log)")


def instances(netlist: Path) -> Counter[str]:
    """Count the instances of each cell in a netlist written by Yosys."""
    return Counter(match.group(1) for line in Path(netlist).read_text().splitlines()
                   if (match := _INSTANCE.match(line)))


def worst_path(liberty: Path, netlist: Path, top: str, folder: Path, transition_ps: float = 20.0,
               load_ff: float = 2.0, period_ps: float = 1000.0) -> WorstPath:
    """Time the mapped netlist in OpenSTA against a virtual clock and read back its worst path."""
    folder.mkdir(parents=True, exist_ok=True)
    script = render("sta_worst_path.tcl", folder / "timing.tcl", liberty=Path(liberty).resolve(),
                     netlist=Path(netlist).resolve(), top=top, transition_ps=transition_ps, load_ff=load_ff,
                     period_ps=period_ps)
    report = run_tool("sta", ["-no_init", "-no_splash", "-exit", script.name], folder, "timing")

    points, arrival = {}, None
    for line in report.splitlines():
        if match := _POINT.match(line):
            points[match.group(1)] = match.group(2)
        elif arrival is None and (match := _ARRIVAL.match(line)):
            try:
                arrival = float(match.group(1))
            except ValueError:
                raise MappingError(f"sta printed an unreadable arrival: {line.strip()!r}") from None
    if arrival is None or set(points) != {"Startpoint", "Endpoint"}:
        raise MappingError(f"sta reported no complete path (see {folder / 'timing.log'})")
    return WorstPath(points["Startpoint"], points["Endpoint"], arrival, report)
